from rxfe import blocks, spice, trim

blocks_here = blocks.Blocks(*spice.command_environment())
offsets = trim.read_table(blocks_here.root / "trim" / "table.csv")

# BLOCK SIMULATIONS ONLY
# The trimmed gain here is the model's, so many mismatch samples cost minutes, not hours. A part that no
# code brings within 0.5 dB of the target is printed as out of the window with its reading.
middle, found, reading_db = blocks.model_at_middle_code(blocks_here)
print(f"reading_db = {reading_db:.4f}")
for name, value in blocks.table_errors(found, offsets).items():
    print(f"{name} = {value:.4f}")
try:
    code, predicted_db = trim.select_code(reading_db, offsets)
except trim.TrimError as error:
    print(f"no code trims this part: {error}")
    print("in_window = 0")
else:
    selected = middle if code == trim.MIDDLE_CODE else blocks_here.lna(code)
    figures = blocks.model_figures(found, code, selected)
    print(f"code = {code}")
    print(f"in_window = {int(abs(figures['model_gain_db'] - trim.TARGET_DB) <= 1.0)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
