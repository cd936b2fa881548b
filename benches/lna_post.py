import os
import sys

from rxfe import lna

folder = os.environ["SIGNOFF_DIR"]
with open(os.path.join(folder, "run.log")) as log:
    text = log.read()
with open(os.path.join(folder, "noise_summary.txt")) as summary:
    contributions = summary.read()

for name, value in lna.figures(text, contributions).items():
    print(f"{name} = {value:.6g}")

# NOISE SHARES
# No row reads them, so a summary without device names (an extracted LNA) leaves them out with a message.
try:
    shares = lna.noise_shares(contributions)
except ValueError as error:
    print(f"noise shares left out: {error}", file=sys.stderr)
else:
    for group, share in shares.items():
        print(f"noise_share_{group} = {share:.4g}")
