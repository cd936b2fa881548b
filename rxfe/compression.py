import math


def input_p1db(levels_dbm, gains_db):
    """Interpolated input level at which the gain is 1 dB below its value at the lowest level."""
    pairs = sorted(zip(levels_dbm, gains_db))
    if len(pairs) < 2 or any(not (math.isfinite(a) and math.isfinite(b)) for a, b in pairs):
        raise ValueError("at least two finite (level, gain) pairs are needed")
    if len({level for level, _ in pairs}) != len(pairs):
        raise ValueError("each level must be given once")
    target = pairs[0][1] - 1.0
    for (low_level, low_gain), (high_level, high_gain) in zip(pairs, pairs[1:]):
        if low_gain > target >= high_gain:
            share = (low_gain - target) / (low_gain - high_gain)
            return low_level + share * (high_level - low_level)
    raise ValueError(f"the gain does not fall 1 dB below {pairs[0][1]:.2f} dB up to {pairs[-1][0]} dBm")


STAGES = ("lna", "tia")


def stage_drops_db(reference, figures):
    """Each stage's gain change from the reference level: the LNA's RF current per input volt, and the
    baseband per RF current of the switches and the TIA. Their sum is the whole gain's change."""
    drops = {}
    for stage, name in zip(STAGES, ("rf_transfer_s", "baseband_per_rf_ohm")):
        if not (reference[name] > 0 and figures[name] > 0):
            raise ValueError(f"{name} must be positive: {reference[name]} and {figures[name]}")
        drops[stage] = 20.0 * math.log10(figures[name] / reference[name])
    return drops


def first_to_compress(levels_dbm, drops):
    """The stage that has lost more at the lowest level where the two together have lost 1 dB.

    `drops` holds one {stage: change in dB} a level, as stage_drops_db gives them.
    """
    pairs = sorted(zip(levels_dbm, drops), key=lambda pair: pair[0])
    for level, changes in pairs:
        if any(not math.isfinite(changes[stage]) for stage in STAGES):
            raise ValueError(f"a stage's change at {level} dBm is not finite")
        if sum(changes[stage] for stage in STAGES) <= -1.0:
            return min(STAGES, key=lambda stage: changes[stage]), level
    raise ValueError(f"the stages together do not lose 1 dB up to {pairs[-1][0]} dBm")
