import cmath
import math

PHASES_DEG = (0.0, 120.0, 240.0)


def phasor(readings, phases_deg=PHASES_DEG):
    """A e^(-j phi) of y = c + A*cos(theta - phi) from its values at the three phases.

    The offset c (DC offset, LO self-mixing, second-order products of the tone) is the same in every
    run and drops out of the sum.
    """
    if len(readings) != 3 or len(phases_deg) != 3:
        raise ValueError("three readings at three phases are needed")
    total = 0j
    for value, phase in zip(readings, phases_deg):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"reading is not finite: {value}")
        total += value * cmath.exp(-1j * math.radians(phase))
    return 2.0 / 3.0 * total


def amplitude(readings, phases_deg=PHASES_DEG):
    """Amplitude A of y = c + A*cos(theta - phi) from its values at the three phases."""
    return abs(phasor(readings, phases_deg))


def phase_deg(readings, phases_deg=PHASES_DEG):
    """Phase phi of the tone at the output, in degrees."""
    total = sum(float(v) * cmath.exp(-1j * math.radians(p)) for v, p in zip(readings, phases_deg))
    return math.degrees(-cmath.phase(total))


def gain_db(output_amplitude, input_amplitude):
    """Voltage gain in dB; both amplitudes must be positive."""
    if not (output_amplitude > 0 and input_amplitude > 0):
        raise ValueError("amplitudes must be positive")
    return 20.0 * math.log10(output_amplitude / input_amplitude)


# I/Q PAIR
# A perfect pair has infinite image rejection. The figure is clipped to +-100 dB, so that it stays a finite
# number that is judged like any other.
IMAGE_REJECTION_LIMIT_DB = 100.0


def wrap_deg(angle):
    """Angle in degrees wrapped to [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


def image_rejection_db(gain_ratio, phase_error_deg):
    """10 log10((1 + 2g cos(phi) + g^2) / (1 - 2g cos(phi) + g^2)) for amplitude ratio g and phase error phi."""
    if not (gain_ratio > 0 and math.isfinite(gain_ratio) and math.isfinite(phase_error_deg)):
        raise ValueError(f"gain ratio {gain_ratio} and phase error {phase_error_deg} must be finite, "
                         "the ratio positive")
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1.0 + 2.0 * gain_ratio * cosine + gain_ratio**2
    image = 1.0 - 2.0 * gain_ratio * cosine + gain_ratio**2
    floor = 10.0 ** (-IMAGE_REJECTION_LIMIT_DB / 10.0)
    return 10.0 * math.log10(max(wanted, image * floor) / max(image, wanted * floor))


def iq_figures(i_readings, q_readings, phases_deg=PHASES_DEG):
    """Amplitude and phase of each channel from the same three tone phases, and the pair's errors.

    The phase error is zero for q_phase_deg = i_phase_deg - 90, which is what LO90 lagging LO0 gives.
    """
    i_amplitude = amplitude(i_readings, phases_deg)
    q_amplitude = amplitude(q_readings, phases_deg)

    # A tone lost in the rounding of its offset has no phase
    for name, value, readings in (("I", i_amplitude, i_readings), ("Q", q_amplitude, q_readings)):
        if not value > 1e-9 * max(abs(float(reading)) for reading in readings):
            raise ValueError(f"the {name} channel has no tone: amplitude {value:.3g}")

    i_phase = phase_deg(i_readings, phases_deg)
    q_phase = phase_deg(q_readings, phases_deg)
    phase_error = wrap_deg(i_phase - q_phase - 90.0)
    ratio = q_amplitude / i_amplitude
    return {
        "i_amplitude": i_amplitude,
        "q_amplitude": q_amplitude,
        "i_phase_deg": i_phase,
        "q_phase_deg": q_phase,
        "gain_error_db": 20.0 * math.log10(ratio),
        "phase_error_deg": phase_error,
        "image_rejection_db": image_rejection_db(ratio, phase_error),
    }
