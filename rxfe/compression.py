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
