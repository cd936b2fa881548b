import math
import os

from rxfe import loopgain

folder = os.environ["SIGNOFF_DIR"]

for prefix, loop_name in (("pm", "dm"), ("cm_pm", "cm")):
    freq, (vx, vy) = loopgain.read_wrdata(os.path.join(folder, f"{loop_name}_voltage.txt"), 2)
    _, (ivt,) = loopgain.read_wrdata(os.path.join(folder, f"{loop_name}_current.txt"), 1)
    loop = loopgain.tian(vx, vy, ivt)
    margin, crossover = loopgain.phase_margin(freq, loop)
    print(f"{prefix}_deg = {margin:.4g}")
    print(f"{loop_name}_crossover_mhz = {crossover / 1e6:.4g}")
    print(f"{loop_name}_low_frequency_loop_gain_db = {20 * math.log10(abs(loop[0])):.4g}")
