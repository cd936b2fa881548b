import math
from pathlib import Path

import pytest

from rxfe import chain
from rxfe.logs import ReadingError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def with_value(text, name, value):
    """The log with the figure `name` printed as `value`, keeping the rest of its line."""
    lines = []
    for line in text.splitlines():
        if line.split("=")[0].strip() == name:
            rest = line.split("=", 1)[1].split()
            line = f"{name} = {value} " + " ".join(rest[1:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def swapped_channels(text):
    return text.replace("bbi_", "bbx_").replace("bbq_", "bbi_").replace("bbx_", "bbq_")


# I/Q PAIR
# The case holds I at 44.7 mV and 25 degrees, Q 0.2 dB larger at -63 degrees, over a 1 mV input.

def test_known_pair():
    figures = chain.figures(case("chain_iq.log"))
    assert figures["gain_db"] == pytest.approx(33.006, abs=1e-3)
    assert figures["q_gain_db"] == pytest.approx(33.206, abs=1e-3)
    assert figures["iq_gain_error_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["iq_phase_error_deg"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(33.593, abs=1e-3)
    assert figures["i_phase_deg"] == pytest.approx(25.0, abs=1e-6)


def test_swapped_pair():
    figures = chain.figures(swapped_channels(case("chain_iq.log")))
    assert figures["gain_db"] == pytest.approx(33.206, abs=1e-3)
    assert figures["iq_gain_error_db"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["iq_phase_error_deg"] == pytest.approx(-178.0, abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(-33.593, abs=1e-3)


def test_gain_reads_the_i_channel():
    text = case("chain_iq.log")
    assert chain.gain_db(text) == pytest.approx(33.006, abs=1e-3)
    assert chain.gain_db(text, "bbq") == pytest.approx(33.206, abs=1e-3)


def test_garbled_log_fails():
    with pytest.raises(ReadingError):
        chain.figures(case("chain_garbled.log"))


def test_missing_phase_fails():
    text = "".join(line + "\n" for line in case("chain_iq.log").splitlines() if not line.startswith("bbq_240"))
    with pytest.raises(ReadingError):
        chain.figures(text)
    text = "".join(line + "\n" for line in case("chain_iq.log").splitlines() if not line.startswith("bbi_0"))
    with pytest.raises(ReadingError):
        chain.gain_db(text)


# SUPPLY AND STRESS

def test_power_and_currents_are_the_means_of_the_runs():
    figures = chain.figures(case("chain_iq.log"))
    assert figures["power_mw"] == pytest.approx(5.55, abs=1e-6)
    assert figures["lna_ma"] == pytest.approx(3.253, abs=1e-6)
    assert figures["ota_q_ma"] == pytest.approx(0.603, abs=1e-6)
    assert figures["gatebias_ma"] == pytest.approx(0.013, abs=1e-6)


def test_largest_stress_in_either_order():
    text = case("chain_iq.log")
    high_i = with_value(with_value(text, "vgs_ip_120", 1.52), "vgs_qn_240", 1.31)
    high_q = with_value(with_value(text, "vgs_ip_120", 1.31), "vgs_qn_240", 1.52)
    assert chain.largest(high_i, "vgs") == pytest.approx(1.52)
    assert chain.largest(high_q, "vgs") == pytest.approx(1.52)
    assert chain.largest(high_q, "vgd") == pytest.approx(1.21)


def test_missing_switch_fails():
    text = "".join(line + "\n" for line in case("chain_iq.log").splitlines() if not line.startswith("vgd_qp_0"))
    with pytest.raises(ReadingError):
        chain.largest(text, "vgd")


def test_stage_figures_known_answer():
    figures = chain.stage_figures(case("chain_iq.log"))
    assert figures["rf_current_ma"] == pytest.approx(0.033, rel=1e-6)
    assert figures["rf_transfer_s"] == pytest.approx(0.033, rel=1e-6)
    assert figures["baseband_per_rf_ohm"] == pytest.approx(0.0447 / 33e-6, rel=1e-6)
    assert figures["ota_output_ua_max"] == pytest.approx(151.0, rel=1e-6)
    assert figures["output_headroom_v"] == pytest.approx(0.22, abs=1e-9)


def test_headroom_against_either_rail():
    text = case("chain_iq.log")
    assert chain.stage_figures(with_value(text, "out_min_ip_0", 0.15))["output_headroom_v"] == pytest.approx(0.15)
    assert chain.stage_figures(with_value(text, "out_max_qp_240", 1.1))["output_headroom_v"] == pytest.approx(0.1)
    assert chain.stage_figures(with_value(text, "supply_v", 1.08))["output_headroom_v"] == pytest.approx(0.1)


def test_stage_figures_need_every_output():
    text = "".join(line + "\n" for line in case("chain_iq.log").splitlines() if not line.startswith("ota_out_qn_240"))
    with pytest.raises(ReadingError):
        chain.stage_figures(text)


# SETTLING

def test_settling_known_answer():
    assert chain.settling_db(case("chain_iq.log")) == pytest.approx(0.00434, abs=2e-5)


def test_settling_takes_the_worse_channel_either_way():
    text = case("chain_iq.log")
    early = {name: line for line in text.splitlines() for name in [line.split("=")[0].strip()]}

    def scaled(text, channel, factor):
        for theta in chain.PHASES:
            name = f"bb{channel}_early_{theta}"
            value = float(early[name].split("=")[1].split()[0])
            offset = 0.012 if channel == "i" else -0.007
            text = with_value(text, name, f"{offset + (value - offset) * factor:.9e}")
        return text

    slow_i = scaled(text, "i", 0.9772)
    slow_q = scaled(text, "q", 0.9772)
    assert chain.settling_db(slow_i) == pytest.approx(0.2045, abs=2e-3)
    assert chain.settling_db(slow_q) == pytest.approx(0.2045, abs=2e-3)


def commutation_log(rf=33.1e-6, factor=0.652, transimpedance=2070.0, phi=40.0, injected=0.0402):
    lines = ["input_amplitude_v = 1.000000e-03"]
    for theta in chain.PHASES:
        angle = math.radians(theta - phi)
        baseband_current = rf * factor * math.cos(angle)
        lines.append(f"idc_{theta} = {3e-7 + baseband_current:.9e}")
        lines.append(f"bb_{theta} = {0.01 + transimpedance * baseband_current:.9e}")
        lines.append(f"rf_cos_{theta} = {5e-7 + rf * math.cos(angle):.9e}")
        lines.append(f"rf_sin_{theta} = {-2e-7 + rf * math.sin(angle):.9e}")
    lines.append(f"injected_bb_plus = {0.003 + injected:.9e}")
    lines.append(f"injected_bb_minus = {0.003 - injected:.9e}")
    return "\n".join(lines) + "\n"


def test_commutation_known_answer():
    figures = chain.commutation_figures(commutation_log())
    assert figures["rf_transfer_s"] == pytest.approx(0.0331, rel=1e-6)
    assert figures["commutation_factor"] == pytest.approx(0.652, rel=1e-6)
    assert figures["tia_transimpedance_ohm"] == pytest.approx(2070.0, rel=1e-6)
    assert figures["injected_transimpedance_ohm"] == pytest.approx(2010.0, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.0331 * 0.652 * 2070.0 / 1e-3 * 1e-3), abs=1e-6)


def test_commutation_injection_sign():
    # a swapped pair of injected runs reads a negative transimpedance
    figures = chain.commutation_figures(commutation_log(injected=-0.0402))
    assert figures["injected_transimpedance_ohm"] == pytest.approx(-2010.0, rel=1e-6)


def test_commutation_missing_phase_fails():
    with pytest.raises(ReadingError):
        chain.commutation_figures(commutation_log().replace("rf_sin_240", "rf_sin_x"))


def test_chain_trim_and_p1db_decks_meet_at_the_middle_code():
    # The chain bench, the trim at the middle code and the p1db's smallest level share one run through the store
    # only while their decks read the same; a changed default of code or prf_dbm would split them.
    from pathlib import Path

    from rxfe import spice, trim

    root = Path(__file__).resolve().parent.parent
    bench = root / "benches" / "chain.sp"
    chain_bench = spice.deck_from_bench(bench, root, "/h", "/n", {"code": trim.MIDDLE_CODE})
    p1db_level = spice.deck_from_bench(bench, root, "/h", "/n", {"code": trim.MIDDLE_CODE, "prf_dbm": -50})
    assert chain_bench == p1db_level
    assert spice.deck_from_bench(bench, root, "/h", "/n", {"code": 9}) != chain_bench
