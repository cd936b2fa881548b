import os

from rxfe import startup

with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as log:
    ratios = startup.ratios(log.read())

for name, value in ratios.items():
    print(f"ratio_{name} = {value:.5g}")
print(f"ratio = {startup.farthest_from_one(ratios):.5g}")
