import cmath
import math
from pathlib import Path

from rxfe import lna, spice
from rxfe.logs import read_figures
from rxfe.probe import write_metered

FREQUENCY = 2.44e9
CODES = (0, 15, 8)
PHASORS = {
    "i_in": "-i(VRF)",
    "i_m1": "i(v.xdut.xlna.vmeter_m1)",
    "i_cascode": "i(v.xdut.xlna.vmeter_cascode)",
    "i_m2": "i(v.xdut.xlna.vmeter_m2)",
    "i_gate": "i(v.xdut.xlna.vmeter_gate)",
    "v_drain": "v(xdut.xlna.drain)",
    "v_gate": "v(xdut.xlna.vmeter_gate_node) - v(vdd)",
}

# Figures are kept in variables and echoed after the last analysis, because ngspice's notes on stderr can
# split a line echoed between analyses.
CLOSED = """.control
set noaskquit
alterparam code = 15
reset
op
let m1 = v(xdut.xlna.mid) - v(xdut.src) - @n.xdut.xlna.M1_DEVICE.nsg13_lv_nmos[vdss]
let m3 = v(xdut.xlna.drain) - v(xdut.xlna.mid) - @n.xdut.xlna.CASCODE_DEVICE.nsg13_lv_nmos[vdss]
set m1_margin = "$&m1"
set cascode_margin = "$&m3"
foreach c CODES
  alterparam code = $c
  reset
  op
  let m1_dc = i(v.xdut.xlna.vmeter_m1) * 1e3
  let m2_dc = -i(v.xdut.xlna.vmeter_m2) * 1e3
  set m1_ma_$c = "$&m1_dc"
  set m2_ma_$c = "$&m2_dc"
  ac lin 1 FREQUENCY FREQUENCY
  let zin = v(rfin) / (-i(VRF))
  let resistance = real(zin)
  let reactance = imag(zin)
  set re_zin_$c = "$&resistance"
  set im_zin_$c = "$&reactance"
end
echo "m1_margin_code15_v = $m1_margin"
echo "cascode_margin_code15_v = $cascode_margin"
ECHOES
PHASORS.endc
"""

OPEN = """.control
set noaskquit
ac lin 1 FREQUENCY FREQUENCY
let zin = v(rfin) / (-i(VRF))
let resistance = real(zin)
let reactance = imag(zin)
echo "re_zin_ohm = $&resistance"
echo "im_zin_ohm = $&reactance"
.endc
"""


def phasor_lines():
    lines = ""
    for name, expression in PHASORS.items():
        lines += f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})\n"
        lines += f'echo "{name}_re = ${name}_re"\necho "{name}_im = ${name}_im"\n'.replace("$", "$&")
    return lines


def deck(control, code, ls):
    text = spice.deck_from_bench(root / "benches" / "lna.sp", root, header, netlist, {"code": code})
    text = spice.replace_once(r"(?ms)^\.control$.*^\.endc$\n", control, text, "the control block of lna.sp")
    included = f".include {run_folder}/lna_metered.spice\n.include {run_folder}/rxfe_metered.spice\n.param ls_search={ls:.6g}\n"
    return spice.replace_once(r"(?m)^\.include \S*/circuits/rxfe\.spice$\n", lambda _: included, text,
                              "the include of rxfe.spice")


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


root, folder, header, netlist = spice.command_environment()

# The meters find M1, the cascode and M2 by model and nets, each as one device; the extracted LNA has its
# fingers joined (make layout).
devices = lna.lna_devices(Path(netlist).read_text())

# LOOP CLOSED
run_folder = folder / "closed"
run_folder.mkdir(exist_ok=True)
ls_design = write_metered(run_folder, netlist, root / "circuits" / "rxfe.spice")
control = CLOSED.replace("CODES", " ".join(map(str, CODES))).replace("FREQUENCY", f"{FREQUENCY:g}")
control = control.replace("M1_DEVICE", devices["m1"][0]).replace("CASCODE_DEVICE", devices["cascode"][0])
control = control.replace("PHASORS", phasor_lines())
echoes = "".join(f'echo "{kind}_code{code} = ${kind.replace("_ohm", "")}_{code}"\n'
                 for code in CODES for kind in ("m1_ma", "m2_ma", "re_zin_ohm", "im_zin_ohm"))
control = control.replace("ECHOES\n", echoes)
names = ["m1_margin_code15_v", "cascode_margin_code15_v"]
names += [f"{kind}_code{code}" for code in CODES for kind in ("m1_ma", "m2_ma", "re_zin_ohm", "im_zin_ohm")]
names += [f"{name}_{part}" for name in PHASORS for part in ("re", "im")]
closed = read_figures(spice.run(deck(control, 8, ls_design), run_folder, "closed"), names)

print_figure("m1_margin_code15_v", closed["m1_margin_code15_v"])
print_figure("cascode_margin_code15_v", closed["cascode_margin_code15_v"])
for code in CODES:
    print_figure(f"m1_current_code{code}_ma", closed[f"m1_ma_code{code}"])
print_figure("m2_current_ma", closed["m2_ma_code8"])

# FACTORS OF THE FED-BACK TERM AT CODE 8
for name, value in lna.feedback_factors(closed).items():
    print_figure(name, abs(value))
    print_figure(f"{name}_deg", math.degrees(cmath.phase(value)))
gate_voltage = lna.phasor(closed, "v_gate")
gm2 = (lna.phasor(closed, "i_m2") / gate_voltage).real
gate_capacitance = (lna.phasor(closed, "i_gate") / gate_voltage).imag / (2 * math.pi * FREQUENCY)
print_figure("gm2_ms", gm2 * 1e3)
print_figure("m2_gate_ff", gate_capacitance * 1e15)
print_figure("ft2_ghz", gm2 / (2 * math.pi * gate_capacitance) / 1e9)

# M2 GATE AC-GROUNDED, LS SEARCH
# The search finds the Ls that gives the closed loop's Re(Zin) with the feedback opened.
run_folder = folder / "open"
run_folder.mkdir(exist_ok=True)
write_metered(run_folder, netlist, root / "circuits" / "rxfe.spice", grounded=True)
control = OPEN.replace("FREQUENCY", f"{FREQUENCY:g}")
opened = {}


def open_resistance(code, ls):
    log = spice.run(deck(control, code, ls), run_folder, f"code{code}_{len(opened)}")
    figures = read_figures(log, ["re_zin_ohm", "im_zin_ohm"])
    opened[(code, ls)] = figures
    return figures["re_zin_ohm"]


# Re(Zin) scatters by about 0.01 ohm between runs whose Ls differs by a few parts in 1e4, as each operating
# point re-converges, so the search stops within 0.02 ohm (an Ls ratio within 0.0005).
ratios = {}
for code in CODES:
    target = closed[f"re_zin_ohm_code{code}"]
    ls = lna.secant(lambda value: open_resistance(code, value), ls_design, 1.5 * ls_design, target, 0.02)
    ratios[code] = ls / ls_design

design = opened[(8, ls_design)]
print_figure("re_zin_closed_ohm", closed["re_zin_ohm_code8"])
print_figure("im_zin_closed_ohm", closed["im_zin_ohm_code8"])
print_figure("re_zin_open_ohm", design["re_zin_ohm"])
print_figure("im_zin_open_ohm", design["im_zin_ohm"])
print_figure("real_part_ratio", closed["re_zin_ohm_code8"] / design["re_zin_ohm"])
print_figure("ls_ratio", ratios[8])
print_figure("ls_ratio_code0", ratios[0])
print_figure("ls_ratio_code15", ratios[15])
