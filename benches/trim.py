from rxfe import blocks, chain, model, spice, trim

blocks_here = blocks.Blocks(*spice.command_environment())
offsets = trim.read_table(blocks_here.root / "trim" / "table.csv")

# MODEL'S READING AND THE CODE IT PICKS
middle, found, reading_db = blocks.model_at_middle_code(blocks_here)
print(f"reading_db = {reading_db:.4f}")
code, predicted_db = trim.select_code(reading_db, offsets)
print(f"code = {code}")
print(f"predicted_db = {predicted_db:.4f}")

# RECEIVER AT THE SELECTED CODE
receiver = blocks_here.run("chain.sp", "chain", code=code)
gain_db = chain.gain_db(receiver.text)
print(f"gain_db = {gain_db:.4f}")

# MODEL AGAINST TRANSISTORS, NOISE AND MATCH AT THE SELECTED CODE
selected = middle if code == trim.MIDDLE_CODE else blocks_here.lna(code)
figures = blocks.model_figures(found, code, selected)
print(f"model_error_db = {model.gain_error_db(figures['model_gain_db'], gain_db):.4f}")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
