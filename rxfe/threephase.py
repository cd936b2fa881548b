import cmath
import math

PHASES_DEG = (0.0, 120.0, 240.0)


def amplitude(readings, phases_deg=PHASES_DEG):
    """Amplitude of y = c + A*cos(theta - phi) from its values at the three phases.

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
    return 2.0 / 3.0 * abs(total)


def phase_deg(readings, phases_deg=PHASES_DEG):
    """Phase phi of the tone at the output, in degrees."""
    total = sum(float(v) * cmath.exp(-1j * math.radians(p)) for v, p in zip(readings, phases_deg))
    return math.degrees(-cmath.phase(total))


def gain_db(output_amplitude, input_amplitude):
    """Voltage gain in dB; both amplitudes must be positive."""
    if not (output_amplitude > 0 and input_amplitude > 0):
        raise ValueError("amplitudes must be positive")
    return 20.0 * math.log10(output_amplitude / input_amplitude)
