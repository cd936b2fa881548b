import math
from pathlib import Path

import numpy as np
import pytest

from rxfe import blocks, model, quad
from rxfe.logs import ReadingError

# GAIN LAW

def commutating_wave(duty, points=400000):
    """+1 and -1 pulses of the given duty, half a period apart, centred on the LO's cosine peaks."""
    t = np.linspace(0, 1, points, endpoint=False)
    phase = (t + duty / 2) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0) - np.where((phase >= 0.5) & (phase < 0.5 + duty), 1.0, 0.0)


def baseband_share(wave, t, harmonic):
    return abs(np.mean(wave * np.exp(-2j * np.pi * harmonic * t)))


def test_gain_known_answer():
    # 34.36 mS into the switch, sqrt(2)/pi, 2006 ohm: 31.02 V/V
    gain = model.conversion_gain(0.034356, 2006.1)
    assert gain == pytest.approx(0.034356 * 2006.1 * math.sqrt(2) / math.pi, rel=1e-12)
    assert model.db(gain) == pytest.approx(29.834, abs=0.001)


def test_commutation_error_of_two_shows():
    right = model.db(model.conversion_gain(0.03, 2000.0))
    halved = model.db(model.conversion_gain(0.03, 2000.0, commutation=model.COMMUTATION / 2))
    assert right - halved == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 2000.0, commutation=4 * model.COMMUTATION)


def test_commutation_factor_of_quarter_and_half_duty():
    assert model.COMMUTATION == pytest.approx(math.sqrt(2) / math.pi, rel=1e-12)
    assert model.harmonic_factor(1, duty=0.5) == pytest.approx(2 / math.pi, rel=1e-12)
    assert model.harmonic_factor(1, duty=0.5) / model.COMMUTATION == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("duty", [0.25, 0.5])
@pytest.mark.parametrize("harmonic", [1, 3, 5, 7])
def test_harmonic_factor_against_the_wave(duty, harmonic):
    t, wave = commutating_wave(duty)
    assert model.harmonic_factor(harmonic, duty) == pytest.approx(baseband_share(wave, t, harmonic), rel=1e-3)


def test_quarter_duty_wave_has_no_even_harmonics():
    t, wave = commutating_wave(0.25)
    assert baseband_share(wave, t, 2) < 1e-6
    with pytest.raises(ValueError):
        model.harmonic_factor(2)


@pytest.mark.parametrize("duty", [0.25, 0.5])
def test_folding_weights_are_one_over_k_squared(duty):
    assert model.folding_weight(1, duty) == pytest.approx(1.0)
    assert model.folding_weight(3, duty) == pytest.approx(1 / 9)
    assert model.folding_weight(5, duty) == pytest.approx(1 / 25)


def test_gain_law_rejects_nonsense():
    with pytest.raises(ValueError):
        model.conversion_gain(-0.03, 2000.0)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 0.0)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 2000.0, commutation=4 / math.pi)


# TRANSLATED SOURCE RESISTANCE

def test_resistive_node_at_half_duty_gives_four_times_its_resistance():
    # Ideal switches onto a resistor R: each IF node sees 2R to ground half the time, so 4R across.
    assert model.source_resistance({1: 1 / 100.0}, duty=0.5) == pytest.approx(400.0)
    assert model.source_resistance({1: 1 / 100.0, 3: 1 / 100.0, 5: 1 / 100.0}, duty=0.5) == pytest.approx(400.0)


def test_resistive_node_at_quarter_duty_gives_eight_times_its_resistance():
    # Each IF node is connected a quarter of the time, so the pair's source resistance doubles.
    assert model.source_resistance({1: 1 / 100.0}) == pytest.approx(800.0)
    assert model.source_resistance({1: 1 / 100.0, 3: 1 / 100.0, 5: 1 / 100.0}) == pytest.approx(800.0)


def test_source_resistance_weights_harmonics_both_orders():
    low_first = model.source_resistance({1: 0.005, 3: 0.010, 5: 0.010}, duty=0.5)
    high_first = model.source_resistance({1: 0.010, 3: 0.005, 5: 0.005}, duty=0.5)
    # The fundamental carries 8/pi^2 of the weight, so its conductance sets most of the answer.
    assert low_first > high_first
    assert low_first == pytest.approx(math.pi**2 / (2 * (0.005 + 0.010 * (math.pi**2 / 8 - 1))), rel=1e-12)
    assert high_first == pytest.approx(math.pi**2 / (2 * (0.010 + 0.005 * (math.pi**2 / 8 - 1))), rel=1e-12)


def test_quarter_duty_source_resistance_is_twice_the_half_duty_one():
    conductances = {1: 0.0063, 3: 0.0088, 5: 0.0106}
    half = model.source_resistance(conductances, duty=0.5)
    quarter = model.source_resistance(conductances)
    assert quarter == pytest.approx(2 * half, rel=1e-12)
    weighted = 0.0063 + 0.0088 / 9 + 0.0106 * (math.pi**2 / 8 - 1 - 1 / 9)
    assert quarter == pytest.approx(math.pi**2 / weighted, rel=1e-12)


def test_source_resistance_rejects_even_or_missing_harmonics():
    with pytest.raises(ValueError):
        model.source_resistance({})
    with pytest.raises(ValueError):
        model.source_resistance({1: 0.01, 2: 0.01})
    with pytest.raises(ValueError):
        model.source_resistance({1: -0.01})


# NOISE

SOURCE_EMF_DENSITY = 8.94861e-10  # sqrt(4 k T0 50 ohm), V/sqrt(Hz)


def test_source_noise_current_known_answer():
    # The transfer is per volt at the matched input, half the EMF.
    assert model.source_noise_current(0.0336) == pytest.approx(SOURCE_EMF_DENSITY * 0.0168, rel=1e-5)


def folding_case(fundamental=0.0336):
    """Device noise at 3 fLO of three times the source's own at fLO, at 5 fLO of 5/sqrt(2) times; the source
    passes 3 fLO as well as fLO and 5 fLO at a tenth. The folded term is 1 + 1/9 + 0.5 + 0.01/25."""
    source = SOURCE_EMF_DENSITY * fundamental / 2
    currents = {3: 3 * source, 5: 5 * math.sqrt(0.5) * source}
    transfers = {3: fundamental, 5: 0.1 * fundamental}
    return currents, transfers, fundamental


def test_folding_known_sum():
    assert model.folded_noise_factor(*folding_case()) == pytest.approx(1 + 1 / 9 + 0.5 + 0.0004, rel=1e-5)


def test_folding_swapped_weights_show():
    currents, transfers, fundamental = folding_case()
    swapped = model.folded_noise_factor({3: currents[5], 5: currents[3]}, {3: transfers[5], 5: transfers[3]},
                                        fundamental)
    assert swapped == pytest.approx(12.5 / 9 + 9 / 25 + 0.01 / 9 + 1 / 25, rel=1e-5)


def test_folding_source_alone_at_equal_transfer():
    # A match that passed the harmonics like the fundamental would fold the source's own noise by 1/9 + 1/25
    folded = model.folded_noise_factor({3: 0.0, 5: 0.0}, {3: 0.03, 5: 0.03}, 0.03)
    assert folded == pytest.approx(1 / 9 + 1 / 25, rel=1e-12)


@pytest.mark.parametrize("currents, transfers, fundamental", [
    ({3: 1e-11}, {3: 0.03, 5: 0.01}, 0.03),
    ({}, {}, 0.03),
    ({1: 1e-11, 3: 1e-11}, {1: 0.03, 3: 0.01}, 0.03),
    ({3: float("nan"), 5: 1e-11}, {3: 0.03, 5: 0.01}, 0.03),
    ({3: 1e-11, 5: 1e-11}, {3: -0.03, 5: 0.01}, 0.03),
    ({3: 1e-11, 5: 1e-11}, {3: 0.03, 5: 0.01}, 0.0),
])
def test_folding_rejects_nonsense(currents, transfers, fundamental):
    with pytest.raises(ValueError):
        model.folded_noise_factor(currents, transfers, fundamental)


def test_noiseless_baseband_gives_lna_figure_and_folding():
    assert model.dsb_noise_factor(2.0, 0.0, 0.0, 44.0) == pytest.approx(2.0)
    assert model.dsb_noise_factor(2.0, 0.12, 0.0, 44.0) == pytest.approx(2.12)


def test_baseband_noise_equal_to_source_share_adds_one():
    # 2 G^2 k T0 Rs at G = 44 is (27.84 nV)^2 per Hz; a slip of the 2, of T0 or of Rs moves F by 0.5 or more
    assert model.baseband_noise_factor(27.84e-9, 44.0) == pytest.approx(1.0, abs=0.002)
    assert model.dsb_noise_factor(2.0, 0.0, 27.84e-9, 44.0) == pytest.approx(3.0, abs=0.002)
    assert model.dsb_noise_factor(2.0, 0.1, 27.84e-9, 88.0) == pytest.approx(2.35, abs=0.001)


def test_ssb_is_three_db_above_dsb():
    factor = model.dsb_noise_factor(2.0, 0.1, 30e-9, 44.0)
    ssb = model.noise_figure_db(model.ssb_noise_factor(factor))
    assert ssb - model.noise_figure_db(factor) == pytest.approx(3.0103, abs=1e-4)


def test_noise_rejects_nonsense():
    with pytest.raises(ValueError):
        model.dsb_noise_factor(0.5, 0.0, 30e-9, 44.0)
    with pytest.raises(ValueError):
        model.dsb_noise_factor(2.0, -0.1, 30e-9, 44.0)
    with pytest.raises(ValueError):
        model.dsb_noise_factor(2.0, 0.0, 30e-9, 0.0)
    with pytest.raises(ValueError):
        model.baseband_noise_factor(-30e-9, 44.0)


# TRIM YIELD AND MODEL ERROR

def test_yield_counts_the_window_edges():
    assert model.trim_yield([33.0, 32.0, 34.0, 34.2]) == pytest.approx(0.75)
    assert model.trim_yield([31.9, 33.5]) == pytest.approx(0.5)
    assert model.trim_yield([33.5, 31.9]) == pytest.approx(0.5)


def test_yield_needs_finite_gains():
    with pytest.raises(ValueError):
        model.trim_yield([])
    with pytest.raises(ValueError):
        model.trim_yield([33.0, float("nan")])


def test_model_error_is_a_magnitude_both_orders():
    assert model.gain_error_db(32.84, 33.02) == pytest.approx(0.18)
    assert model.gain_error_db(33.02, 32.84) == pytest.approx(0.18)


# The held-switch law, k_rf = 1 and k_bb = sqrt(2)/pi, so that the figures below have closed forms.
HELD_LAW = quad.Factors(k_rf=1.0, k_bb=model.COMMUTATION, i_phase_deg=45.0, q_phase_deg=135.0,
                        settling_db=0.0)


def parameters(transfer_8=0.0344, transimpedance=2930.0):
    transfers = {code: transfer_8 * 10 ** (0.03 * (code - 8)) for code in range(16)}
    return blocks.Parameters(transfers, 1150.0, transimpedance, 0.98 * transimpedance, 5e6, 32e-9,
                             {"ota": 0.81, "rf": 0.19, "bias": 0.0}, 6.1, 6.0, HELD_LAW)


def test_model_gain_and_dsb_from_parameters():
    found = parameters()
    assert found.gain_db(8) == pytest.approx(model.db(0.0344 * math.sqrt(2) / math.pi * 2930.0))
    assert found.gain_db(15) - found.gain_db(8) == pytest.approx(0.03 * 7 * 20, rel=1e-9)
    baseband = 32e-9**2 / (2 * found.gain(8, at_1mhz=True) ** 2 * model.BOLTZMANN * 290 * 50)
    assert found.baseband_factor(8) == pytest.approx(baseband, rel=1e-9)
    assert found.dsb_factor(8, 10 * math.log10(2.0), 0.12) == pytest.approx(2.12 + baseband, rel=1e-9)


def test_ota_input_noise_from_its_share():
    # 0.81 of 32 nV squared is 28.8 nV at the output, over a noise gain of 6
    assert parameters().ota_input_noise == pytest.approx(4.8e-9, rel=1e-9)


def test_table_error_both_signs():
    found = parameters()
    # The model steps 0.6 dB a code, so code 0 is 4.8 dB down and code 15 is 4.2 dB up.
    offsets = {code: 0.5 * (code - 8) for code in range(16)}
    assert found.table_error_db(0, offsets) == pytest.approx(-4.0 + 4.8, abs=1e-9)
    assert found.table_error_db(15, offsets) == pytest.approx(3.5 - 4.2, abs=1e-9)
    assert blocks.table_errors(found, offsets) == pytest.approx({"table_error_code0_db": 0.8,
                                                                 "table_error_code15_db": -0.7})


def test_table_error_with_a_short_table_fails():
    with pytest.raises(KeyError):
        blocks.table_errors(parameters(), {code: 0.5 * (code - 8) for code in range(1, 16)})


# READING THE BLOCK RUNS

LNA_LOG = "\n".join([f"transfer_code_{code} = {0.02 + 0.002 * code}" for code in range(16)]
                    + [f"lookback_g_h{k} = {0.006 + 0.002 * k}" for k in (1, 3, 5)])


def test_transfers_and_lookback_read():
    assert blocks.transfers(LNA_LOG)[15] == pytest.approx(0.05)
    assert blocks.lookback_conductances(LNA_LOG) == pytest.approx({1: 0.008, 3: 0.012, 5: 0.016})


def test_missing_code_fails():
    text = LNA_LOG.replace("transfer_code_12 =", "transfer_code_x =")
    with pytest.raises(ReadingError):
        blocks.transfers(text)


def test_garbled_lookback_fails():
    text = LNA_LOG.replace("lookback_g_h3 = 0.012", "lookback_g_h3 = 0.0.12")
    with pytest.raises(ReadingError):
        blocks.lookback_conductances(text)


BASEBAND_SUMMARY = """onoise_n.xota.x2.nsg13_lv_nmos = 3.0e-08
onoise_n.xota.x2.nsg13_lv_nmos_idid = 2.0e-08
onoise_n.xfb.xrf1.nr1 = 8.0e-09
onoise_n.xbias.xm1.nsg13_lv_nmos = 1.0e-12
onoise_spectrum = 3.104835e-08
"""


def test_baseband_shares_add_to_one():
    shares = blocks.baseband_shares(BASEBAND_SUMMARY)
    assert shares["ota"] == pytest.approx(9.0 / 9.64, rel=1e-3)
    assert shares["rf"] == pytest.approx(0.64 / 9.64, rel=1e-3)
    assert sum(shares.values()) == pytest.approx(1.0, abs=1e-3)


def test_baseband_summary_without_total_or_group_fails():
    with pytest.raises(ValueError):
        blocks.baseband_shares(BASEBAND_SUMMARY.replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(ValueError):
        blocks.baseband_shares(BASEBAND_SUMMARY.replace("xfb.", "xzz."))


# MODEL FIGURES AT THE SELECTED CODE
# The case's LNA run: 1.2 nV/sqrt(Hz) at the input with no OTA share, F_LNA = 1 + 1.44e-18 / 8.0078e-19, and
# a folded term of 1 + 1/9 + 0.5 + 0.01/25.
def test_model_figures_add_the_folded_term():
    case = Path(__file__).parent / "cases" / "lna_harmonics"
    selected = blocks.Run((case / "run.log").read_text(), case)
    found = parameters()
    figures = blocks.model_figures(found, 8, selected)

    lna_factor = 1 + 1.2e-9**2 / (4 * model.BOLTZMANN * 290 * 50)
    folded = 1 + 1 / 9 + 0.5 + 0.0004
    dsb = lna_factor + folded + found.baseband_factor(8)
    assert figures["lna_nf_db"] == pytest.approx(10 * math.log10(lna_factor), abs=1e-4)
    assert figures["folded_noise_factor"] == pytest.approx(folded, rel=1e-5)
    assert figures["dsb_nf_db"] == pytest.approx(10 * math.log10(dsb), abs=1e-4)
    assert figures["dsb_nf_unfolded_db"] == pytest.approx(10 * math.log10(dsb - folded), abs=1e-4)
    assert figures["ssb_nf_db"] - figures["dsb_nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["ota_noise_gain"] == 6.1
    assert figures["s11_max_db"] == -19.5


def test_model_figures_without_a_harmonic_summary_fail(tmp_path):
    case = Path(__file__).parent / "cases" / "lna_harmonics"
    for name in ("run.log", "noise_summary.txt", "noise_summary_h3.txt"):
        (tmp_path / name).write_text((case / name).read_text())
    selected = blocks.Run((case / "run.log").read_text(), tmp_path)
    with pytest.raises(FileNotFoundError):
        blocks.model_figures(parameters(), 8, selected)


BASEBAND_LOG = """transimpedance_ohm  =  2.93e+03
transimpedance_1mhz_ohm=  2.90e+03
corner_hz           =  5.01e+06
noise_gain = 6.1
output_noise_1mhz = 3.2E-08
noise_gain_1mhz = 6.0
"""


QUAD_LOG = (Path(__file__).parent / "cases" / "quad.log").read_text()


def test_parameters_read_the_noise_gains():
    found = blocks.parameters(LNA_LOG, BASEBAND_LOG, BASEBAND_SUMMARY, 1150.0, QUAD_LOG)
    assert (found.noise_gain, found.noise_gain_1mhz) == (6.1, 6.0)
    assert found.ota_input_noise == pytest.approx(3.2e-8 * (9.0 / 9.64) ** 0.5 / 6.0, rel=1e-3)


@pytest.mark.parametrize("line", ["noise_gain = 6.1", "noise_gain_1mhz = 6.0"])
def test_parameters_without_a_noise_gain_fail(line):
    with pytest.raises(ReadingError):
        blocks.parameters(LNA_LOG, BASEBAND_LOG.replace(line, ""), BASEBAND_SUMMARY, 1150.0, QUAD_LOG)
