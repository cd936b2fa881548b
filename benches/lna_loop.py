import numpy as np

from rxfe import loopgain, spice
from rxfe.probe import write_probed

CODES = (0, 8, 15)

root, folder, header, netlist = spice.command_environment()

# The probe finds M2 by model and nets, as one device; the extracted LNA has its fingers joined (make layout).

margins, peaks = [], []
for code in CODES:
    run_folder = folder / f"code{code}"
    run_folder.mkdir(exist_ok=True)
    gate = write_probed(run_folder, netlist, root / "circuits" / "rxfe.spice")
    deck = spice.deck_from_bench(root / "benches" / "lna_loop.sp", root, header, netlist, {"code": code})
    spice.run(deck.replace("GATE_NET", gate), run_folder, "loop")

    freq, (vx, vy) = loopgain.read_wrdata(run_folder / "voltage.txt", 2)
    _, (ivt,) = loopgain.read_wrdata(run_folder / "current.txt", 1)
    loop = loopgain.tian(vx, vy, ivt)
    margin = loopgain.modulus_margin(loop)
    peak = 20 * np.log10(np.max(np.abs(loop)))
    crossings = loopgain.unity_crossings(freq, loop)
    print(f"modulus_margin_code{code} = {margin:.4g}")
    print(f"peak_loop_gain_code{code}_db = {peak:.4g}")
    print(f"unity_crossings_code{code} = {len(crossings)}")
    margins.append(margin)
    peaks.append(peak)

print(f"modulus_margin = {min(margins):.4g}")
print(f"peak_loop_gain_db = {max(peaks):.4g}")
