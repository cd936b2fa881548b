from rxfe import blocks, chain, model, spice, trim

blocks_here = blocks.Blocks(*spice.command_environment())
offsets = trim.read_table(blocks_here.root / "trim" / "table.csv")

# MODEL'S READING AND THE CODE IT PICKS
middle, found, reading_db = blocks.model_at_middle_code(blocks_here)
print(f"reading_db = {reading_db:.4f}")
for name, value in blocks.table_errors(found, offsets).items():
    print(f"{name} = {value:.4f}")
code, predicted_db = trim.select_code(reading_db, offsets)
print(f"code = {code}")
print(f"predicted_db = {predicted_db:.4f}")

# RECEIVER AT THE SELECTED CODE
# Both channels are read from the same three tone phases. The locked rows hold the I channel's gain.
receiver = blocks_here.run("chain.sp", "chain", code=code)
measured = chain.figures(receiver.text)
for name in ("gain_db", "q_gain_db", "iq_gain_error_db", "iq_phase_error_deg", "image_rejection_db"):
    print(f"{name} = {measured[name]:.4f}")

# MODEL AGAINST TRANSISTORS, NOISE AND MATCH AT THE SELECTED CODE
selected = middle if code == trim.MIDDLE_CODE else blocks_here.lna(code)
figures = blocks.model_figures(found, code, selected)
print(f"model_error_db = {model.gain_error_db(figures['model_gain_db'], measured['gain_db']):.4f}")
print(f"q_model_error_db = {model.gain_error_db(figures['model_gain_db'], measured['q_gain_db']):.4f}")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
