from concurrent.futures import ThreadPoolExecutor

from rxfe import chain, spice
from rxfe.compression import input_p1db

# The lowest level gives the small-signal gain; the others bracket the knee that the first cut showed.
LEVELS_DBM = (-50, -30, -25, -20)

root, folder, header, netlist = spice.command_environment()


def gain_at(level):
    deck = spice.deck_from_bench(root / "benches" / "chain.sp", root, header, netlist, {"prf_dbm": level})
    return chain.gain_db(spice.run(deck, folder / f"level{-level}", f"level{-level}"))


# LEVELS SIDE BY SIDE
# Each level is one ngspice run of one thread in a folder of its own.
with ThreadPoolExecutor(max_workers=len(LEVELS_DBM)) as pool:
    gains = list(pool.map(gain_at, LEVELS_DBM))

for level, gain in zip(LEVELS_DBM, gains):
    print(f"gain_at_minus{-level}_dbm_db = {gain:.4f}")
print(f"ip1db_dbm = {input_p1db(LEVELS_DBM, gains):.3f}")
