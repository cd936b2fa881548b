import os

from rxfe import lna

folder = os.environ["SIGNOFF_DIR"]
with open(os.path.join(folder, "run.log")) as log:
    text = log.read()
with open(os.path.join(folder, "noise_summary.txt")) as summary:
    contributions = summary.read()

for name, value in lna.figures(text, contributions).items():
    print(f"{name} = {value:.6g}")
