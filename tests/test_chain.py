import math

import pytest

from rxfe import chain
from rxfe.logs import ReadingError


def run_log(amplitude=0.0447, phi=25.0, offset=0.012, stress=None, early_amplitude=None):
    lines = ["input_amplitude_v           =  1.000000e-03"]
    lines += [f"power_mw_{theta} = {power:.4f}" for theta, power in zip(chain.PHASES, (3.9, 4.0, 4.2))]
    early_amplitude = amplitude if early_amplitude is None else early_amplitude
    for theta in chain.PHASES:
        value = offset + amplitude * math.cos(math.radians(theta - phi))
        lines.append(f"bb_{theta}                =  {value:.9e} from=  1.918e-07 to=  2.000e-07")
        early = 0.8 * offset + early_amplitude * math.cos(math.radians(theta - phi))
        lines.append(f"bb_early_{theta}          =  {early:.9e} from=  1.418e-07 to=  1.500e-07")
    stress = stress or {}
    for kind in ("vgs", "vgd"):
        for switch in chain.SWITCH_NODES:
            for theta in chain.PHASES:
                name = f"{kind}_{switch}_{theta}"
                lines.append(f"{name} = {stress.get(name, 1.1):.4e} at= 1e-9")
    return "\n".join(lines) + "\n"


def test_gain_known_answer():
    assert chain.gain_db(run_log()) == pytest.approx(33.006, abs=1e-3)
    assert chain.gain_db(run_log(amplitude=0.0224)) == pytest.approx(27.005, abs=1e-3)


def test_largest_stress_in_either_order():
    high_p = run_log(stress={"vgs_p_120": 1.52, "vgs_n_240": 1.31})
    high_n = run_log(stress={"vgs_p_120": 1.31, "vgs_n_240": 1.52})
    assert chain.largest(high_p, "vgs") == pytest.approx(1.52)
    assert chain.largest(high_n, "vgs") == pytest.approx(1.52)
    assert chain.largest(high_n, "vgd") == pytest.approx(1.1)


def test_missing_phase_fails():
    text = "\n".join(line for line in run_log().splitlines() if not line.startswith("bb_240"))
    with pytest.raises(ReadingError):
        chain.gain_db(text)


def test_garbled_phase_fails():
    text = run_log().replace("bb_120                =  ", "bb_120 = x")
    with pytest.raises(ReadingError):
        chain.figures(text)


def test_power_is_the_mean_of_the_runs():
    assert chain.power_mw(run_log()) == pytest.approx(4.0333, abs=1e-4)


def test_settling_known_answer_either_way():
    rising = run_log(early_amplitude=0.0447 * 0.9772)
    falling = run_log(early_amplitude=0.0447 / 0.9772)
    assert chain.settling_db(rising) == pytest.approx(0.2002, abs=2e-3)
    assert chain.settling_db(falling) == pytest.approx(0.2002, abs=2e-3)
    assert chain.settling_db(run_log()) == pytest.approx(0.0, abs=1e-9)


def test_missing_early_window_fails():
    text = "\n".join(line for line in run_log().splitlines() if not line.startswith("bb_early_120"))
    with pytest.raises(ReadingError):
        chain.settling_db(text)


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
