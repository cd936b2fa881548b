from rxfe import chain, spice
from rxfe.compression import input_p1db

# The lowest level gives the small-signal gain; the others bracket the knee that the first cut showed.
LEVELS_DBM = (-50, -30, -25, -20)

root, folder, header, netlist = spice.command_environment()

gains = []
for level in LEVELS_DBM:
    deck = spice.deck_from_bench(root / "benches" / "chain.sp", root, header, netlist, {"prf_dbm": level})
    gain = chain.gain_db(spice.run(deck, folder, f"level{-level}"))
    print(f"gain_at_minus{-level}_dbm_db = {gain:.4f}")
    gains.append(gain)

print(f"ip1db_dbm = {input_p1db(LEVELS_DBM, gains):.3f}")
