from concurrent.futures import ThreadPoolExecutor

from rxfe import blocks, chain, spice, trim
from rxfe.compression import first_to_compress, input_p1db, stage_drops_db

# The lowest level gives the small-signal gain; the other two bracket the knee.
LEVELS_DBM = (-50, -25, -20)
STAGE_NAMES = {"lna": "the LNA's RF current into the switches", "tia": "the switches and the TIA"}

blocks_here = blocks.Blocks(*spice.command_environment())


def run_level(level):
    # The code is set as the trim and chain benches set it, so that the smallest level at the middle code is
    # their run (rxfe/store.py).
    text = blocks_here.run("chain.sp", f"level{-level}", code=trim.MIDDLE_CODE, prf_dbm=level).text
    return chain.gain_db(text), chain.stage_figures(text)


# LEVELS SIDE BY SIDE
# Each level is one ngspice run of one thread in a folder of its own.
with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
    results = list(pool.map(run_level, LEVELS_DBM))

gains = [gain for gain, _ in results]
stages = [figures for _, figures in results]
drops = [stage_drops_db(stages[0], figures) for figures in stages]

# GAIN AND EACH STAGE AT EVERY LEVEL
for level, gain, figures, change in zip(LEVELS_DBM, gains, stages, drops):
    tag = f"minus{-level}_dbm"
    print(f"gain_at_{tag}_db = {gain:.4f}")
    print(f"lna_change_at_{tag}_db = {change['lna']:.4f}")
    print(f"tia_change_at_{tag}_db = {change['tia']:.4f}")
    print(f"rf_current_at_{tag}_ma = {figures['rf_current_ma']:.5g}")
    print(f"ota_output_at_{tag}_ua = {figures['ota_output_ua_max']:.5g}")
    print(f"output_headroom_at_{tag}_v = {figures['output_headroom_v']:.4f}")

print(f"ip1db_dbm = {input_p1db(LEVELS_DBM, gains):.3f}")
stage, level = first_to_compress(LEVELS_DBM, drops)
print(f"first to compress, at {level} dBm: {STAGE_NAMES[stage]}")
