import math

import pytest

from rxfe import threephase


def tone(amplitude, phi_deg, offset=0.0):
    return [offset + amplitude * math.cos(math.radians(theta - phi_deg)) for theta in threephase.PHASES_DEG]


def test_known_amplitude_and_phase():
    readings = tone(0.0447, 30.0)
    assert threephase.amplitude(readings) == pytest.approx(0.0447, rel=1e-12)
    assert threephase.phase_deg(readings) == pytest.approx(30.0, abs=1e-9)


def test_offset_drops_out():
    assert threephase.amplitude(tone(0.01, -75.0, offset=0.3)) == pytest.approx(0.01, rel=1e-12)


def test_sign_of_phase():
    assert threephase.phase_deg(tone(1.0, 90.0)) == pytest.approx(90.0)
    assert threephase.phase_deg(tone(1.0, -90.0)) == pytest.approx(-90.0)


def test_swapped_phases_keep_amplitude_but_flip_phase():
    readings = tone(1.0, 40.0)
    assert threephase.amplitude(readings[::-1], (240.0, 120.0, 0.0)) == pytest.approx(1.0)
    assert threephase.phase_deg([readings[0], readings[2], readings[1]]) == pytest.approx(-40.0)


def test_gain_db():
    assert threephase.gain_db(0.0447, 1e-3) == pytest.approx(33.006, abs=1e-3)
    assert threephase.gain_db(2e-3, 1e-3) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("readings", [[0.1, 0.2], [0.1, float("nan"), 0.2], [0.1, 0.2, 0.3, 0.4]])
def test_bad_readings_fail(readings):
    with pytest.raises(ValueError):
        threephase.amplitude(readings)


def test_garbled_reading_fails():
    with pytest.raises(ValueError):
        threephase.amplitude([0.1, "0.2x", 0.3])


def test_non_positive_amplitude_fails():
    with pytest.raises(ValueError):
        threephase.gain_db(0.0, 1e-3)
