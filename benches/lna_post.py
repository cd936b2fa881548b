import os

from rxfe import lna

folder = os.environ["SIGNOFF_DIR"]
with open(os.path.join(folder, "run.log")) as log:
    text = log.read()
with open(os.path.join(folder, "noise_summary.txt")) as summary:
    contributions = summary.read()

for name, value in lna.figures(text, contributions).items():
    print(f"{name} = {value:.6g}")

# NOISE FIGURE AT EVERY CODE
summaries = {}
for code in lna.CODES:
    with open(os.path.join(folder, f"noise_summary_code{code}")) as summary:
        summaries[code] = summary.read()
for code, value in lna.noise_figures_by_code(text, summaries).items():
    print(f"nf_code_{code}_db = {value:.6g}")

# NOISE SHARES
with open(os.path.join(folder, "cells.spice")) as cells:
    devices = lna.lna_devices(cells.read())
for group, share in lna.noise_shares(contributions, devices).items():
    print(f"noise_share_{group} = {share:.4g}")
