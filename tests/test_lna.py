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
        f"onoise_n.xdut.xota.xm1.nsg13_lv_nmos = {ota}",
        f"onoise_n.xdut.xota.xm1.nsg13_lv_nmos_igig = {ota * 0.5}",
    ]) + "\n"


def run_log(gains, density):
    lines = [f"input_noise_density = {density:.6e}"]
    lines += [f"gain_code_{code} = {gain:.6f}" for code, gain in gains.items()]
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
