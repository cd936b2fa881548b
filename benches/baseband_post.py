import os

from rxfe import noise
from rxfe.logs import read_figures

# The OTA's devices are those of the instance Xota; its share of the output noise power, over the noise
# gain at 1 MHz, is its input-referred density.
OTA_PATH = ".xota."

folder = os.environ["SIGNOFF_DIR"]
with open(os.path.join(folder, "run.log")) as log:
    figures = read_figures(log.read(), ["output_noise_1mhz", "noise_gain_1mhz"])
with open(os.path.join(folder, "baseband_noise_summary.txt")) as summary:
    contributions, total = noise.read_summary(summary.read())

totals, power = noise.checked_totals(contributions, total)
ota_power = sum(value**2 for name, value in totals.items() if OTA_PATH in name)
if not ota_power > 0:
    raise SystemExit(f"no device of {OTA_PATH} in the baseband noise summary")
share = ota_power / power

print(f"ota_noise_share = {share:.4g}")
print(f"ota_output_noise_1mhz = {(ota_power ** 0.5):.4g}")
print(f"ota_input_noise_1mhz = {(ota_power ** 0.5) / figures['noise_gain_1mhz']:.4g}")
