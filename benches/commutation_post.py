import os

from rxfe import chain

folder = os.environ["SIGNOFF_DIR"]
with open(os.path.join(folder, "run.log")) as log:
    text = log.read()

for name, value in chain.commutation_figures(text).items():
    print(f"{name} = {value:.6g}")
