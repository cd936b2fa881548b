from rxfe import spice
from rxfe.logs import read_figures
from rxfe.probe import write_probed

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

root, folder, header, netlist = spice.command_environment()

deck = spice.deck_from_bench(root / "benches" / "lna.sp", root, header, netlist, {"code": 8})
deck = spice.replace_once(r"(?ms)^\.control$.*^\.endc$\n", CONTROL, deck, "the control block of lna.sp")

# LOOP CLOSED
closed = read_figures(spice.run(deck, folder, "closed"), ["m1_margin_code15_v", "cascode_margin_code15_v", "re_zin_ohm"])
print(f"m1_margin_code15_v = {closed['m1_margin_code15_v']:.4f}")
print(f"cascode_margin_code15_v = {closed['cascode_margin_code15_v']:.4f}")
print(f"re_zin_closed_ohm = {closed['re_zin_ohm']:.3f}")

# M2 GATE AC-GROUNDED
write_probed(folder, netlist, root / "circuits" / "rxfe.spice", grounded=True)
included = f".include {folder}/lna_probed.spice\n.include {folder}/rxfe_probed.spice\n"
deck = spice.replace_once(r"(?m)^\.include \S*/circuits/rxfe\.spice$\n", included, deck, "the include of rxfe.spice")
opened = read_figures(spice.run(deck, folder, "open"), ["re_zin_ohm"])
print(f"re_zin_open_ohm = {opened['re_zin_ohm']:.3f}")
print(f"real_part_ratio = {closed['re_zin_ohm'] / opened['re_zin_ohm']:.4f}")
