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


# I/Q PAIR
def iq_pair(gain_error_db, phase_error_deg, i_offset=0.0, q_offset=0.0):
    i_readings = tone(0.0447, 20.0, i_offset)
    q_readings = tone(0.0447 * 10 ** (gain_error_db / 20), 20.0 - 90.0 - phase_error_deg, q_offset)
    return i_readings, q_readings


def test_known_pair():
    figures = threephase.iq_figures(*iq_pair(0.3, 3.0))
    assert figures["i_amplitude"] == pytest.approx(0.0447, rel=1e-12)
    assert figures["q_amplitude"] == pytest.approx(0.0447 * 10**0.015, rel=1e-12)
    assert figures["i_phase_deg"] == pytest.approx(20.0)
    assert figures["q_phase_deg"] == pytest.approx(-73.0)
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-9)
    assert figures["image_rejection_db"] == pytest.approx(30.0706, abs=1e-3)


def test_swapped_channels():
    i_readings, q_readings = iq_pair(0.3, 3.0)
    figures = threephase.iq_figures(q_readings, i_readings)
    assert figures["gain_error_db"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(177.0, abs=1e-9)
    assert figures["image_rejection_db"] == pytest.approx(-30.0706, abs=1e-3)


def test_opposite_errors():
    figures = threephase.iq_figures(*iq_pair(-0.5, -2.0))
    assert figures["gain_error_db"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["image_rejection_db"] == pytest.approx(29.459, abs=1e-3)


def test_pair_offsets_drop_out():
    figures = threephase.iq_figures(*iq_pair(0.3, 3.0, i_offset=0.6, q_offset=-0.25))
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-9)


def test_perfect_pair_is_clipped():
    figures = threephase.iq_figures(*iq_pair(0.0, 0.0))
    assert figures["image_rejection_db"] == pytest.approx(threephase.IMAGE_REJECTION_LIMIT_DB)


@pytest.mark.parametrize("angle, wrapped",
                         [(183.0, -177.0), (-183.0, 177.0), (180.0, -180.0), (-180.0, -180.0), (3.0, 3.0)])
def test_wrap(angle, wrapped):
    assert threephase.wrap_deg(angle) == pytest.approx(wrapped)


@pytest.mark.parametrize("channel", [0, 1])
@pytest.mark.parametrize("garble", [lambda r: r[:2], lambda r: [r[0], float("inf"), r[2]],
                                    lambda r: [r[0], None, r[2]]])
def test_garbled_pair_fails(channel, garble):
    pair = list(iq_pair(0.3, 3.0))
    pair[channel] = garble(pair[channel])
    with pytest.raises((ValueError, TypeError)):
        threephase.iq_figures(*pair)


def test_channel_without_tone_fails():
    i_readings, _ = iq_pair(0.0, 0.0)
    with pytest.raises(ValueError):
        threephase.iq_figures(i_readings, [0.2, 0.2, 0.2])
