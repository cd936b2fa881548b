import os

from rxfe import chain

with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as log:
    text = log.read()

for name, value in chain.figures(text).items():
    print(f"{name} = {value:.6g}")
