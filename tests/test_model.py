import math

import numpy as np
import pytest

from rxfe import blocks, model
from rxfe.logs import ReadingError

# GAIN LAW

def test_gain_known_answer():
    # 34.36 mS into the switch, 2/pi, 2006 ohm: 43.88 V/V
    gain = model.conversion_gain(0.034356, 2006.1)
    assert gain == pytest.approx(0.034356 * 2006.1 * 2 / math.pi, rel=1e-12)
    assert model.db(gain) == pytest.approx(32.845, abs=0.001)


def test_commutation_error_of_two_shows():
    right = model.db(model.conversion_gain(0.03, 2000.0))
    halved = model.db(model.conversion_gain(0.03, 2000.0, commutation=model.COMMUTATION / 2))
    assert right - halved == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 2000.0, commutation=2 * model.COMMUTATION)


def test_commutation_factor_is_two_over_pi():
    # Baseband share of a square wave's fundamental: 4/pi halved by the mixing.
    t = np.linspace(0, 1, 200000, endpoint=False)
    square = np.sign(np.cos(2 * np.pi * t))
    baseband = np.mean(square * np.cos(2 * np.pi * t))
    assert model.COMMUTATION == pytest.approx(baseband, rel=1e-4)


def test_gain_law_rejects_nonsense():
    with pytest.raises(ValueError):
        model.conversion_gain(-0.03, 2000.0)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 0.0)
    with pytest.raises(ValueError):
        model.conversion_gain(0.03, 2000.0, commutation=4 / math.pi)


# TRANSLATED SOURCE RESISTANCE

def test_resistive_node_gives_four_times_its_resistance():
    # Ideal switches onto a resistor R: each IF node sees 2R to ground half the time, so 4R across.
    assert model.source_resistance({1: 1 / 100.0}) == pytest.approx(400.0)
    assert model.source_resistance({1: 1 / 100.0, 3: 1 / 100.0, 5: 1 / 100.0}) == pytest.approx(400.0)


def test_source_resistance_weights_harmonics_both_orders():
    low_first = model.source_resistance({1: 0.005, 3: 0.010, 5: 0.010})
    high_first = model.source_resistance({1: 0.010, 3: 0.005, 5: 0.005})
    # The fundamental carries 8/pi^2 of the weight, so its conductance sets most of the answer.
    assert low_first > high_first
    assert low_first == pytest.approx(math.pi**2 / (2 * (0.005 + 0.010 * (math.pi**2 / 8 - 1))), rel=1e-12)
    assert high_first == pytest.approx(math.pi**2 / (2 * (0.010 + 0.005 * (math.pi**2 / 8 - 1))), rel=1e-12)


def test_source_resistance_rejects_even_or_missing_harmonics():
    with pytest.raises(ValueError):
        model.source_resistance({})
    with pytest.raises(ValueError):
        model.source_resistance({1: 0.01, 2: 0.01})
    with pytest.raises(ValueError):
        model.source_resistance({1: -0.01})


# NOISE

def test_noiseless_baseband_gives_lna_figure():
    assert model.dsb_noise_factor(2.0, 0.0, 44.0) == pytest.approx(2.0)


def test_baseband_noise_equal_to_source_share_adds_one():
    # 2 G^2 k T0 Rs at G = 44 is (27.84 nV)^2 per Hz; a slip of the 2, of T0 or of Rs moves F by 0.5 or more
    assert model.dsb_noise_factor(2.0, 27.84e-9, 44.0) == pytest.approx(3.0, abs=0.002)
    assert model.dsb_noise_factor(2.0, 27.84e-9, 88.0) == pytest.approx(2.25, abs=0.001)


def test_ssb_is_three_db_above_dsb():
    factor = model.dsb_noise_factor(2.0, 30e-9, 44.0)
    ssb = model.noise_figure_db(model.ssb_noise_factor(factor))
    assert ssb - model.noise_figure_db(factor) == pytest.approx(3.0103, abs=1e-4)


def test_noise_rejects_nonsense():
    with pytest.raises(ValueError):
        model.dsb_noise_factor(0.5, 30e-9, 44.0)
    with pytest.raises(ValueError):
        model.dsb_noise_factor(2.0, 30e-9, 0.0)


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


def parameters(transfer_8=0.0344, transimpedance=2006.0):
    transfers = {code: transfer_8 * 10 ** (0.03 * (code - 8)) for code in range(16)}
    return blocks.Parameters(transfers, 573.0, transimpedance, 0.98 * transimpedance, 5e6, 32e-9,
                             {"ota": 0.94, "rf": 0.06, "bias": 0.0})


def test_model_gain_and_dsb_from_parameters():
    found = parameters()
    assert found.gain_db(8) == pytest.approx(model.db(0.0344 * 2 / math.pi * 2006.0))
    assert found.gain_db(15) - found.gain_db(8) == pytest.approx(0.03 * 7 * 20, rel=1e-9)
    expected = 2.0 + 32e-9**2 / (2 * found.gain(8, at_1mhz=True) ** 2 * model.BOLTZMANN * 290 * 50)
    assert found.dsb_factor(8, 10 * math.log10(2.0)) == pytest.approx(expected, rel=1e-9)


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
