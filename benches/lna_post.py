import os

from rxfe import lna, noise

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

# NOISE FOLDED FROM THE LO HARMONICS
harmonic_summaries = {}
for harmonic in lna.FOLDED_HARMONICS:
    with open(os.path.join(folder, f"noise_summary_h{harmonic}.txt")) as summary:
        harmonic_summaries[harmonic] = summary.read()
for name, value in lna.folding(text, harmonic_summaries, lna.MIDDLE_CODE).items():
    print(f"{name} = {value:.6g}")

# The I pair's share of the noise current that folds, the held-on switch's channel noise mostly
for harmonic, summary in harmonic_summaries.items():
    contributions, total = noise.read_summary(summary)
    outside = noise.share_outside(contributions, total, lna.BASEBAND_CELLS)
    print(f"folded_share_switches_h{harmonic} = {lna.noise_shares(summary, devices)['switches'] / outside:.4g}")
