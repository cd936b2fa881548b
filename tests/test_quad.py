import math
import re
from pathlib import Path

import pytest

from rxfe import blocks, model, quad
from rxfe.logs import ReadingError

CASE = Path(__file__).parent / "cases" / "quad.log"

# The synthetic log's own numbers (its header states them).
K_RF, K_BB = 0.94, 0.46
EARLY_K_RF, EARLY_K_BB = 0.9385, 0.4595


def case_text():
    return CASE.read_text()


def replace_reading(text, name, change):
    """The log with one figure's value changed by change(value)."""
    pattern = re.compile(rf"(?m)^({re.escape(name)}\s*=\s*)(\S+)")
    text, count = pattern.subn(lambda m: m.group(1) + repr(change(float(m.group(2)))), text)
    assert count == 1, name
    return text


def scaled(text, quantity, factor, windows=("", "_early")):
    for window in windows:
        for phase in quad.PHASES:
            text = replace_reading(text, f"{quantity}{window}_{phase}", lambda value: factor * value)
    return text


# QUAD BENCH LOG

def test_factors_known_answer():
    found = quad.factors(case_text())
    assert found.k_rf == pytest.approx(K_RF, rel=1e-9)
    assert found.k_bb == pytest.approx(K_BB, rel=1e-9)
    assert found.i_phase_deg == pytest.approx(50.0, abs=1e-6)
    assert found.q_phase_deg == pytest.approx(140.0, abs=1e-6)
    assert found.settling_db == pytest.approx(20 * math.log10(K_RF * K_BB / (EARLY_K_RF * EARLY_K_BB)), abs=1e-9)


def test_offsets_and_feedthrough_drop_out():
    # The same offset added to every phase of a reading changes nothing.
    text = case_text()
    for quantity, offset in (("idc", 4e-6), ("rf_cos", -1e-6), ("rf_sin", 2.5e-6)):
        for phase in quad.PHASES:
            text = replace_reading(text, f"{quantity}_{phase}", lambda value: value + offset)
    found = quad.factors(text)
    assert (found.k_rf, found.k_bb) == pytest.approx((K_RF, K_BB), rel=1e-9)


def test_factor_of_two_in_the_rf_current_fails():
    # Twice the held current reads k_rf = 0.47; twice the commutating RF current reads k_rf = 1.88 and
    # k_bb = 0.23. Both fall outside the k_rf window.
    with pytest.raises(quad.CommutationError, match="k_rf"):
        quad.factors(replace_reading(case_text(), "held_rf_per_norton", lambda value: 2 * value))
    with pytest.raises(quad.CommutationError, match="k_rf"):
        quad.factors(scaled(scaled(case_text(), "rf_cos", 2.0), "rf_sin", 2.0))


def test_norton_amplitude_scales_k_rf_alone():
    found = quad.factors(replace_reading(case_text(), "norton_amplitude_a", lambda value: value / 1.05))
    assert found.k_rf == pytest.approx(K_RF * 1.05, rel=1e-9)
    assert found.k_bb == pytest.approx(K_BB, rel=1e-9)


def test_twice_the_baseband_current_fails():
    # k_bb = 0.92 is above 2/pi, which no commutating wave of +1 and -1 passes.
    with pytest.raises(quad.CommutationError, match="2/pi"):
        quad.factors(scaled(case_text(), "idc", 2.0))


def test_swapped_i_pair_fails():
    # I+ and I- swapped: the baseband current changes sign and peaks at 230 degrees, in I-'s quarter.
    with pytest.raises(quad.CommutationError, match="I channel"):
        quad.factors(scaled(case_text(), "idc", -1.0))


def test_channels_swapped_fail():
    text = case_text().replace("idc", "tmp").replace("qdc", "idc").replace("tmp", "qdc")
    with pytest.raises(quad.CommutationError, match="swapped"):
        quad.factors(text)


def test_swapped_projections_fail():
    # The LO's sine taken for its cosine: the RF current turns with the tone's phase.
    text = case_text().replace("rf_cos", "tmp").replace("rf_sin", "rf_cos").replace("tmp", "rf_sin")
    with pytest.raises(quad.CommutationError, match="projections"):
        quad.factors(text)


@pytest.mark.parametrize("name", ["idc_120", "rf_sin_early_240", "held_rf_per_norton", "norton_amplitude_a",
                                  "if_cm_v"])
def test_missing_reading_fails(name):
    text = re.sub(rf"(?m)^{name}\s*=.*\n", "", case_text())
    with pytest.raises(ReadingError):
        quad.factors(text)


@pytest.mark.parametrize("garbled", ["1.2.3e-05", "nan", "-"])
def test_garbled_reading_fails(garbled):
    text = re.sub(r"(?m)^(qdc_240\s*=\s*)\S+", lambda m: m.group(1) + garbled, case_text())
    assert text != case_text()
    with pytest.raises(ReadingError):
        quad.factors(text)


def test_tias_not_started_fail():
    with pytest.raises(quad.CommutationError, match="did not start"):
        quad.factors(replace_reading(case_text(), "if_cm_v", lambda value: 0.02))


# NORTON NETWORK

def network_case():
    return {"source_c": 8e-12, "source_r": 90.0, "source_p": 0.45e-12}


def test_network_fit_recovers_a_network():
    network = network_case()
    impedances = {k: quad.network_impedance(network, k) for k in quad.HARMONICS}
    assert quad.norton_network(impedances) == pytest.approx(network, rel=1e-6)


def test_network_impedance_known_answer():
    # 8 pF at 2.44 GHz is -j8.153 ohm; 90 ohm || 0.45 pF is 90 / (1 + j0.6210)
    z = quad.network_impedance(network_case(), 1)
    omega = 2 * math.pi * 2.44e9
    assert z == pytest.approx(-1j / (omega * 8e-12) + 90 / (1 + 1j * omega * 90 * 0.45e-12), rel=1e-12)
    assert z.real == pytest.approx(90 / (1 + (omega * 90 * 0.45e-12) ** 2), rel=1e-12)


def test_network_fit_is_exact_at_the_fundamental():
    # Measured at tt: the LNA side's impedance seen by the held-on switch.
    impedances = {1: 60.8082 - 51.2773j, 3: 14.6055 - 40.644j, 5: 6.63648 - 24.334j}
    network = quad.norton_network(impedances)
    assert quad.network_impedance(network, 1) == pytest.approx(impedances[1], rel=1e-9)
    for k in (3, 5):
        assert abs(quad.network_impedance(network, k) / impedances[k] - 1) < 0.1


@pytest.mark.parametrize("impedances", [
    {1: 60.0 + 20.0j, 3: 15.0 - 40.0j, 5: 6.0 - 24.0j},   # inductive at the LO frequency
    {1: -5.0 - 50.0j, 3: 15.0 - 40.0j, 5: 6.0 - 24.0j},   # negative resistance
    {1: 60.0 - 50.0j, 3: 15.0 - 40.0j},                   # a harmonic missing
    {1: 60.0 - 50.0j, 3: complex(float("nan"), 1.0), 5: 6.0 - 24.0j},
])
def test_network_fit_rejects_nonsense(impedances):
    with pytest.raises(ValueError):
        quad.norton_network(impedances)


LNA_LOG = "\n".join(f"lna_out_r_h{k} = {60.0 / k}\nlna_out_x_h{k} = {-50.0 / k}" for k in (1, 3, 5))


def test_lna_output_impedances_read():
    assert quad.lna_output_impedances(LNA_LOG) == pytest.approx({1: 60 - 50j, 3: 20 - 50j / 3, 5: 12 - 10j})


def test_lna_output_impedance_missing_fails():
    with pytest.raises(ReadingError):
        quad.lna_output_impedances(LNA_LOG.replace("lna_out_x_h3", "lna_out_y_h3"))


# THE MODEL WITH BOTH FACTORS

def test_gain_with_both_factors_known_answer():
    # 34.36 mS, k_rf 0.94, k_bb 0.46, 2006.1 ohm: 29.80 V/V
    gain = model.conversion_gain(0.034356, 2006.1, commutation=0.46, rf_division=0.94)
    assert gain == pytest.approx(0.034356 * 0.94 * 0.46 * 2006.1, rel=1e-12)
    assert model.db(gain) == pytest.approx(29.485, abs=0.001)


def test_rf_division_of_half_shows_and_nonsense_fails():
    right = model.db(model.conversion_gain(0.03, 2000.0, commutation=0.46, rf_division=0.94))
    halved = model.db(model.conversion_gain(0.03, 2000.0, commutation=0.46, rf_division=0.47))
    assert right - halved == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 2000.0, commutation=0.46, rf_division=2 * 0.94)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 2000.0, commutation=-0.46, rf_division=0.94)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 2000.0, commutation=2 * 0.46, rf_division=0.94)


BASEBAND_LOG = """transimpedance_ohm = 2930.0
transimpedance_1mhz_ohm = 2900.0
corner_hz = 5.0e6
noise_gain = 6.1
output_noise_1mhz = 3.2e-08
noise_gain_1mhz = 6.0
"""
BASEBAND_SUMMARY = """onoise_n.xota.x2.nsg13_lv_nmos = 3.0e-08
onoise_n.xfb.xrf1.nr1 = 8.0e-09
onoise_n.xbias.xm1.nsg13_lv_nmos = 1.0e-12
onoise_spectrum = 3.104835e-08
"""
TRANSFER_LOG = "\n".join(f"transfer_code_{code} = {0.0344 * 10 ** (0.03 * (code - 8))}" for code in range(16))


def test_model_gain_takes_both_factors_from_the_quad_log():
    found = blocks.parameters(TRANSFER_LOG, BASEBAND_LOG, BASEBAND_SUMMARY, 1150.0, case_text())
    assert (found.k_rf, found.k_bb) == pytest.approx((K_RF, K_BB), rel=1e-9)
    assert found.gain(8) == pytest.approx(0.0344 * K_RF * K_BB * 2930.0, rel=1e-9)
    # Against the held-switch law the model moves by 20 log10(0.94 * 0.46 / (sqrt(2)/pi)) = -0.3496 dB
    held_law = model.db(0.0344 * model.COMMUTATION * 2930.0)
    assert found.gain_db(8) - held_law == pytest.approx(-0.3496, abs=1e-4)


def test_model_without_a_quad_log_fails():
    with pytest.raises(ReadingError):
        blocks.parameters(TRANSFER_LOG, BASEBAND_LOG, BASEBAND_SUMMARY, 1150.0, "held_rf_per_norton = 0.5\n")
