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
let m1 = v(xdut.xlna.mid) - v(xdut.src) - @n.xdut.xlna.xm1.nsg13_lv_nmos[vdss]
let m3 = v(xdut.xlna.drain) - v(xdut.xlna.mid) - @n.xdut.xlna.xm3.nsg13_lv_nmos[vdss]
echo "m1_margin_code15_v = $&m1"
echo "cascode_margin_code15_v = $&m3"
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

# LOOP CLOSED
closed = read_figures(spice.run(deck, folder, "closed"), ["m1_margin_code15_v", "cascode_margin_code15_v", "re_zin_ohm"])
print(f"m1_margin_code15_v = {closed['m1_margin_code15_v']:.4f}")
print(f"cascode_margin_code15_v = {closed['cascode_margin_code15_v']:.4f}")
print(f"re_zin_closed_ohm = {closed['re_zin_ohm']:.3f}")

# M2 GATE AC-GROUNDED
grounded, _ = probed_lna(Path(netlist).read_text(), grounded=True)
(folder / "lna_probed.spice").write_text(grounded)
(folder / "rxfe_probed.spice").write_text(with_probed_lna((root / "circuits" / "rxfe.spice").read_text()))
included = f".include {folder}/lna_probed.spice\n.include {folder}/rxfe_probed.spice\n"
deck = re.sub(r"(?m)^\.include \S*/circuits/rxfe\.spice$\n", included, deck)
opened = read_figures(spice.run(deck, folder, "open"), ["re_zin_ohm"])
print(f"re_zin_open_ohm = {opened['re_zin_ohm']:.3f}")
print(f"real_part_ratio = {closed['re_zin_ohm'] / opened['re_zin_ohm']:.4f}")
