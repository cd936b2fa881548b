from rxfe import chain, lna, spice, trim
from rxfe.logs import read_figures

root, folder, header, netlist = spice.command_environment()


def simulate(bench, code, name):
    deck = spice.deck_from_bench(root / "benches" / bench, root, header, netlist, {"code": code})
    return spice.run(deck, folder, name)


# READING AT THE MIDDLE CODE
# Until the model lands, the reading is the transistor receiver's own gain at code 8.
middle = simulate("chain.sp", trim.MIDDLE_CODE, "reading")
reading_db = chain.gain_db(middle)
print(f"reading_db = {reading_db:.4f}")

# CODE
offsets = trim.read_table(root / "trim" / "table.csv")
code, predicted_db = trim.select_code(reading_db, offsets)
print(f"code = {code}")
print(f"predicted_db = {predicted_db:.4f}")

# RECEIVER AT THE SELECTED CODE
selected = middle if code == trim.MIDDLE_CODE else simulate("chain.sp", code, "selected")
print(f"gain_db = {chain.gain_db(selected):.4f}")

# MATCH AND LNA NOISE AT THE SELECTED CODE
rf = simulate("lna.sp", code, "rf")
print(f"s11_max_db = {read_figures(rf, ['s11_max_db'])['s11_max_db']:.4f}")
print(f"lna_nf_db = {lna.lna_noise_figure_db(rf, (folder / 'noise_summary.txt').read_text()):.4f}")
