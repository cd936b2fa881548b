import numpy as np


def read_wrdata(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file of AC results."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {count} complex vectors, found {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    freq = data[:, 0]
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def double_injection(voltage_ratio, current_ratio):
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def tian(vx_run1, vy_run1, ivt_run2, injected=1.0):
    """T from v(x) and v(y) of run 1 and the probe's branch current i(Vt) of run 2.

    The bench breaks the loop with a voltage source Vt from the driving node x to the driven node y
    (v(y) - v(x) = Vt) and a current source It into x. Run 1 has Vt = 1, It = 0; run 2 has Vt = 0, It = 1.
    T is defined so that the closed loop goes as 1/(1 + T): negative feedback has T > 0 at low frequency.

    ngspice's i(Vt) flows from y through the source to x, so the current that enters the
    driven side at y is -i(Vt) and the rest of the injected current enters the driving side.
    """
    tv = -np.asarray(vx_run1) / np.asarray(vy_run1)
    into_driven = -np.asarray(ivt_run2)
    into_driving = injected - into_driven
    return double_injection(tv, into_driving / into_driven)


def _unwrapped_phase_deg(loop):
    return np.degrees(np.unwrap(np.angle(loop)))


def _crossings(freq, values, level):
    """Log-frequency interpolated points where values crosses level, with their index."""
    points = []
    for k in range(len(freq) - 1):
        a, b = values[k] - level, values[k + 1] - level
        if a == 0.0 or a * b < 0.0:
            share = 0.0 if a == 0.0 else a / (a - b)
            points.append((k, share))
    return points


def unity_crossings(freq, loop):
    """(frequency, phase margin in degrees) at every crossing of |T| = 1."""
    magnitude_db = 20.0 * np.log10(np.abs(loop))
    phase = _unwrapped_phase_deg(loop)
    log_freq = np.log10(freq)
    result = []
    for k, share in _crossings(freq, magnitude_db, 0.0):
        at = 10.0 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        result.append((at, 180.0 + angle))
    return result


def phase_margin(freq, loop):
    """Worst phase margin over every unity-gain crossing and its frequency; fails where |T| never crosses 1."""
    crossings = unity_crossings(np.asarray(freq), np.asarray(loop))
    if not crossings:
        raise ValueError("the loop gain never crosses unity in the sweep")
    at, margin = min(crossings, key=lambda item: item[1])
    return margin, at


def gain_margin_db(freq, loop):
    """Worst gain margin over every -180 degree crossing; None where the phase never reaches it."""
    freq = np.asarray(freq)
    loop = np.asarray(loop)
    phase = _unwrapped_phase_deg(loop)
    magnitude_db = 20.0 * np.log10(np.abs(loop))
    margins = []
    for level in (-180.0, 180.0, -540.0):
        for k, share in _crossings(freq, phase, level):
            margins.append(-(magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k])))
    return min(margins) if margins else None


def modulus_margin(loop):
    """Least distance of T from -1 over the sweep: 1 / peak of the sensitivity 1/(1 + T)."""
    return float(np.min(np.abs(1.0 + np.asarray(loop))))
