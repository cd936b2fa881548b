import os

from rxfe.blocks import baseband_shares
from rxfe.logs import read_figures

# The OTA's share of the output noise power, over the noise gain at 1 MHz, is its input-referred density.
folder = os.environ["SIGNOFF_DIR"]
with open(os.path.join(folder, "run.log")) as log:
    figures = read_figures(log.read(), ["output_noise_1mhz", "noise_gain_1mhz"])
with open(os.path.join(folder, "baseband_noise_summary.txt")) as summary:
    share = baseband_shares(summary.read())["ota"]

ota_output = figures["output_noise_1mhz"] * share**0.5
print(f"ota_noise_share = {share:.4g}")
print(f"ota_output_noise_1mhz = {ota_output:.4g}")
print(f"ota_input_noise_1mhz = {ota_output / figures['noise_gain_1mhz']:.4g}")
