import cmath
import math
from pathlib import Path

import pytest

from rxfe import lna, noise
from rxfe.logs import ReadingError


def summary(baseband_share=0.0):
    """Noise summary of 1 V/sqrt(Hz) in all, of which the OTA makes the given share of the power."""
    ota = baseband_share**0.5
    lna_part = (1.0 - baseband_share) ** 0.5
    return "\n".join([
        "frequency = 2.44e9",
        "onoise_spectrum = 1.0",
        f"onoise_n.xdut.xlna.xm1.nsg13_lv_nmos = {lna_part}",
        f"onoise_n.xdut.xlna.xm1.nsg13_lv_nmos_idid = {lna_part * 0.9}",
        f"onoise_n.xdut.xotai.xm1.nsg13_lv_nmos = {ota}",
        f"onoise_n.xdut.xotai.xm1.nsg13_lv_nmos_igig = {ota * 0.5}",
    ]) + "\n"


def run_log(gains, density):
    lines = [f"input_noise_density = {density:.6e}"]
    lines += [f"gain_code_{code} = {gain:.6f}" for code, gain in gains.items()]
    lines += ["source_current_code15_ma = 5.9", "drain_code15_v = 0.61",
              "s11_code15_db       =  -1.234000e+01 at=  2.480000e+09"]
    return "\n".join(lines) + "\n"


def even_gains(step=0.5, middle=-20.0):
    return {code: middle + step * (code - 8) for code in range(16)}


def test_known_answers():
    density = (4 * noise.BOLTZMANN * noise.T0 * 50.0) ** 0.5   # noise equal to the source's: 3.01 dB
    result = lna.figures(run_log(even_gains(), density), summary())
    assert result["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    assert result["reach_down_db"] == pytest.approx(4.0)
    assert result["reach_up_db"] == pytest.approx(3.5)
    assert result["largest_step_db"] == pytest.approx(0.5)


def test_reach_signs_follow_the_codes():
    falling = {code: -20.0 - 0.5 * (code - 8) for code in range(16)}
    result = lna.figures(run_log(falling, 1e-9), summary())
    assert result["reach_down_db"] == pytest.approx(-4.0)
    assert result["reach_up_db"] == pytest.approx(-3.5)


def test_missing_code_fails():
    gains = even_gains()
    del gains[15]
    with pytest.raises(ReadingError):
        lna.figures(run_log(gains, 1e-9), summary())


def test_garbled_density_fails():
    text = run_log(even_gains(), 1e-9).replace("input_noise_density = 1.000000e-09", "input_noise_density = ")
    with pytest.raises(ReadingError):
        lna.figures(text, summary())


def test_baseband_cells_left_out():
    density = (4 * noise.BOLTZMANN * noise.T0 * 50.0) ** 0.5
    text = run_log(even_gains(), density)
    assert lna.figures(text, summary(0.0))["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    assert lna.figures(text, summary(0.75))["nf_db"] == pytest.approx(0.9691, abs=1e-3)


def test_summary_that_does_not_add_up_fails():
    with pytest.raises(ValueError):
        lna.figures(run_log(even_gains(), 1e-9), summary().replace("onoise_spectrum = 1.0", "onoise_spectrum = 2.0"))
    with pytest.raises(ValueError):
        lna.figures(run_log(even_gains(), 1e-9), "frequency = 2.44e9\n")


def test_top_code_figures():
    result = lna.figures(run_log(even_gains(), 1e-9), summary())
    assert result["source_current_code15_ma"] == pytest.approx(5.9)
    assert result["drain_code15_v"] == pytest.approx(0.61)
    assert result["s11_code15_db"] == pytest.approx(-12.34)
    with pytest.raises(ReadingError):
        lna.figures(run_log(even_gains(), 1e-9).replace("drain_code15_v = 0.61", "drain_code15_v = nan"), summary())


def grouped_summary():
    """Output noise of 1 V/sqrt(Hz): M1 0.4, cascode 0.1, switches 0.25 (three units), Lg 0.15,
    OTA the rest."""
    parts = {
        "n.xdut.xlna.xm1.nsg13_lv_nmos": 0.4,
        "n.xdut.xlna.xm3.nsg13_lv_nmos": 0.1,
        "n.xdut.xquad.xmipa.nsg13_lv_nmos": 0.1,
        "n.xdut.xquad.x3.nsg13_lv_nmos": 0.1,
        "n.xdut.xquad.xmqpa.nsg13_lv_nmos": 0.05,
        "r.xdut.xlg.r1": 0.15,
        "n.xdut.xotai.xm1a.nsg13_lv_nmos": 0.1,
    }
    lines = ["onoise_spectrum = 1.0"] + [f"onoise_{name} = {value**0.5}" for name, value in parts.items()]
    lines.append("onoise_n.xdut.xlna.xm1.nsg13_lv_nmos_idid = 0.5")
    lines += ["onoise_n.xdut.xlna.xm2.nsg13_lv_pmos = 0", "onoise_n.xdut.xlna.xrd.nr1 = 0", "onoise_r.xdut.xls.r1 = 0"]
    return "\n".join(lines) + "\n"


def test_noise_shares_known_answer():
    shares = lna.noise_shares(grouped_summary())
    assert shares["m1"] == pytest.approx(0.4)
    assert shares["cascode"] == pytest.approx(0.1)
    assert shares["switches"] == pytest.approx(0.25)
    assert shares["lg_loss"] == pytest.approx(0.15)
    assert shares["m2"] == 0.0 and shares["rd"] == 0.0 and shares["ls_loss"] == 0.0
    assert shares["rest"] == pytest.approx(0.1)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_noise_shares_need_a_whole_summary():
    with pytest.raises(ValueError):
        lna.noise_shares(grouped_summary().replace("onoise_spectrum = 1.0", "onoise_spectrum = 0.5"))
    with pytest.raises(ValueError):
        lna.noise_shares("onoise_n.xdut.xlna.xm1.nsg13_lv_nmos = 1.0\n")


def test_noise_shares_of_an_unnamed_cell_fail():
    extracted = grouped_summary().replace(".xlna.xm3.", ".xlna.x7.")
    with pytest.raises(ValueError):
        lna.noise_shares(extracted)


def test_secant_known_answer():
    calls = []

    def line(x):
        calls.append(x)
        return 10.0 + 50.0 * x

    assert lna.secant(line, 0.3, 0.45, 40.0, 1e-6) == pytest.approx(0.6)
    assert len(calls) <= 4
    assert lna.secant(lambda x: x * x, 1.0, 1.5, 4.0, 1e-9) == pytest.approx(2.0)


def test_secant_that_cannot_reach_fails():
    with pytest.raises(ValueError):
        lna.secant(lambda x: 5.0, 0.3, 0.45, 40.0, 1e-3)
    with pytest.raises(ValueError):
        lna.secant(lambda x: 1.0 + x * x, 0.1, 0.2, 0.0, 1e-3, iterations=6)


def metered(i_in, i_m1, i_cascode, i_m2, v_drain):
    values = {"i_in": i_in, "i_m1": i_m1, "i_cascode": i_cascode, "i_m2": i_m2, "v_drain": v_drain}
    figures = {}
    for name, value in values.items():
        figures[f"{name}_re"], figures[f"{name}_im"] = value.real, value.imag
    return figures


def test_feedback_factors_known_answer():
    # M1 2.4 at -99 deg, cascode 0.82 at -18.5 deg, Zd 52.5 - j52.4, fb 0.21 - j0.53
    i_in = 1e-3 + 0j
    i_m1 = i_in * 2.4 * cmath.exp(-1j * math.radians(99))
    i_cascode = i_m1 * 0.82 * cmath.exp(-1j * math.radians(18.5))
    zd = 52.5 - 52.4j
    fb = 0.21 - 0.53j
    factors = lna.feedback_factors(metered(i_in, i_m1, i_cascode, -fb * i_m1, -zd * i_cascode))
    assert abs(factors["m1_gain"]) == pytest.approx(2.4)
    assert math.degrees(cmath.phase(factors["m1_gain"])) == pytest.approx(-99)
    assert math.degrees(cmath.phase(factors["cascode_transfer"])) == pytest.approx(-18.5)
    assert factors["zd"] == pytest.approx(zd)
    assert factors["fb"] == pytest.approx(fb)


def test_feedback_factors_missing_or_zero_fail():
    figures = metered(1e-3, 2e-3, 1.5e-3, -1e-3, -0.05)
    del figures["i_m2_im"]
    with pytest.raises(KeyError):
        lna.feedback_factors(figures)
    with pytest.raises(ValueError):
        lna.feedback_factors(metered(1e-3, 0j, 1.5e-3, -1e-3, -0.05))


SCHEMATIC_LNA = """.subckt lna IN SRC OUT VB1 VB2 VDD VSS
XM1 MID GATE SRC VSS sg13_lv_nmos w=400u l=0.13u ng=100
XM3 DRAIN CASC MID VSS sg13_lv_nmos w=160u l=0.13u ng=40
XRd VDD DRAIN VSS rppd w=16u l=7.1u b=0
XM2 SRC SENSE VDD VDD sg13_lv_pmos w=280u l=0.13u ng=70
.ends lna
"""

EXTRACTED_LNA = """.subckt mixer RF LOP LON IFP IFN VGP VGN VSS
X0 IFP gp RF VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.13u ng=4 pre_layout=0
.ends
.subckt lna IN SRC OUT VB1 VB2 VDD VSS
X0 SRC sense VDD VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=280u l=0.13u ng=70 pre_layout=0
X1 mid gate SRC VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=400u l=0.13u ng=100 pre_layout=0
X2 drain casc mid VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=160u l=0.13u ng=40 pre_layout=0
X3 drain VDD net_32_95_14_6 rppd l=7.1u w=16u b=0
X4 VDD casc VSS rppd l=14.71u w=0.5u b=0
.ends
"""


def test_lna_devices_by_model_and_nets():
    assert lna.lna_devices(SCHEMATIC_LNA) == lna.SCHEMATIC_DEVICES
    assert lna.lna_devices(EXTRACTED_LNA) == {"m1": ["x1"], "cascode": ["x2"], "m2": ["x0"], "rd": ["x3"]}


def test_noise_shares_follow_the_extracted_names():
    renamed = grouped_summary().replace(".xlna.xm1.", ".xlna.x1.").replace(".xlna.xm3.", ".xlna.x2.")
    renamed = renamed.replace(".xlna.xm2.", ".xlna.x0.").replace(".xlna.xrd.", ".xlna.x3.")
    shares = lna.noise_shares(renamed, lna.lna_devices(EXTRACTED_LNA))
    assert shares["m1"] == pytest.approx(0.4)
    assert shares["cascode"] == pytest.approx(0.1)


def test_lna_devices_missing_role_fails():
    with pytest.raises(ValueError, match="m2"):
        lna.lna_devices(SCHEMATIC_LNA.replace("XM2 SRC SENSE", "XM2 SRC OTHER"))
    with pytest.raises(ValueError, match="no subcircuit"):
        lna.lna_devices(".subckt mixer A\n.ends\n")


# NOISE FOLDED FROM THE LO HARMONICS
# The case's device noise into the switch is 3 and 5/sqrt(2) times the source's own at fLO, at 3 and 5 fLO,
# and the source passes 3 fLO like fLO and 5 fLO at a tenth: F_fold = 1 + 1/9 + 0.5 + 0.01/25. At 3 fLO the
# OTA makes half the output noise power, which the folding leaves out.
HARMONICS_CASE = Path(__file__).parent / "cases" / "lna_harmonics"
SOURCE_CURRENT_H1 = 8.94861e-10 * 0.0336 / 2


def harmonics_case():
    text = (HARMONICS_CASE / "run.log").read_text()
    summaries = {k: (HARMONICS_CASE / f"noise_summary_h{k}.txt").read_text() for k in (3, 5)}
    return text, summaries


def test_folding_known_answer():
    text, summaries = harmonics_case()
    result = lna.folding(text, summaries, 8)
    assert result["folded_noise_factor"] == pytest.approx(1 + 1 / 9 + 0.5 + 0.0004, rel=1e-5)
    assert result["switch_noise_current_h3"] == pytest.approx(3 * SOURCE_CURRENT_H1, rel=1e-5)
    assert result["switch_noise_current_h5"] == pytest.approx(5 * 0.5**0.5 * SOURCE_CURRENT_H1, rel=1e-5)
    assert result["source_noise_current_h1"] == pytest.approx(SOURCE_CURRENT_H1, rel=1e-5)
    assert result["source_noise_current_h5"] == pytest.approx(0.1 * SOURCE_CURRENT_H1, rel=1e-5)
    assert result["transfer_ratio_h5"] == pytest.approx(0.1)


def test_switch_noise_current_leaves_the_ota_out():
    text, summaries = harmonics_case()
    total = 2**0.5 * 3 * SOURCE_CURRENT_H1
    assert lna.switch_noise_current(text, summaries[3], 3) == pytest.approx(total / 2**0.5, rel=1e-5)


def test_folding_needs_the_code_that_the_run_starts_at():
    text, summaries = harmonics_case()
    with pytest.raises(ReadingError):
        lna.folding(text, summaries, 9)


@pytest.mark.parametrize("old, new", [
    ("transfer_h5 = 0.00336", "transfer_h5 = "),
    ("ifp_per_switch_current_h3 = 2", "ifp_per_switch_current_h3 = nan"),
    ("input_noise_density_h3", "input_noise_density_h7"),
])
def test_folding_with_a_garbled_figure_fails(old, new):
    text, summaries = harmonics_case()
    with pytest.raises(ReadingError):
        lna.folding(text.replace(old, new), summaries, 8)


def test_folding_with_a_transfer_off_by_two_fails():
    # Input- and output-referred noise currents no longer agree.
    text, summaries = harmonics_case()
    with pytest.raises(ValueError, match="disagree"):
        lna.folding(text.replace("transfer_h3 = 0.0336", "transfer_h3 = 0.0672"), summaries, 8)


def test_folding_without_a_summary_fails():
    text, summaries = harmonics_case()
    with pytest.raises(ValueError):
        lna.folding(text, {3: summaries[3], 5: "frequency = 1.22e10\n"}, 8)
    with pytest.raises(KeyError):
        lna.folding(text, {3: summaries[3]}, 8)
