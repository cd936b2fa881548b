import os
import re
from pathlib import Path

from rxfe import spice
from rxfe.logs import read_figures
from rxfe.probe import probed_lna, with_probed_lna

CONTROL = """.control
set noaskquit
alterparam code = 15
reset
op
let margin = v(xdut.xlna.drain) - v(xdut.src) - @n.xdut.xlna.xm1.nsg13_lv_nmos[vdss]
echo "m1_saturation_margin_code15_v = $&margin"
alterparam code = 8
reset
ac lin 1 2.44e9 2.44e9
let zin = v(rfin) / (-i(VRF))
let resistance = real(zin)
echo "re_zin_ohm = $&resistance"
.endc
"""

root = Path.cwd()
folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]

deck = spice.deck_from_bench(root / "benches" / "lna.sp", root, header, netlist, {"code": 8})
deck = re.sub(r"(?ms)^\.control$.*^\.endc$\n", CONTROL, deck)

# M2 ACTIVE
active = spice.run(deck, folder, "active")
figures = read_figures(active, ["m1_saturation_margin_code15_v", "re_zin_ohm"])
print(f"m1_saturation_margin_code15_v = {figures['m1_saturation_margin_code15_v']:.4f}")
print(f"re_zin_m2_active_ohm = {figures['re_zin_ohm']:.3f}")

# M2 GATE AC-GROUNDED
grounded, _ = probed_lna(Path(netlist).read_text(), grounded=True)
(folder / "lna_probed.spice").write_text(grounded)
(folder / "rxfe_probed.spice").write_text(with_probed_lna((root / "circuits" / "rxfe.spice").read_text()))
included = f".include {folder}/lna_probed.spice\n.include {folder}/rxfe_probed.spice\n"
deck = re.sub(r"(?m)^\.include \S*/circuits/rxfe\.spice$\n", included, deck)
figures = read_figures(spice.run(deck, folder, "grounded"), ["re_zin_ohm"])
print(f"re_zin_m2_grounded_ohm = {figures['re_zin_ohm']:.3f}")
