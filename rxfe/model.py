import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0

# Each channel's switch pair conducts +1, 0, -1, 0 in 25% pulses, so one switch of the four is on at a time.
DUTY = 0.25


def harmonic_factor(harmonic, duty=DUTY):
    """Baseband share c_k = (2 / (pi k)) |sin(k pi d)| of RF current at the k-th odd LO harmonic.

    The commutating wave has pulses of +1 and -1, each a fraction d of the period, half a period apart, so it
    has odd harmonics only, of amplitude (4 / (pi k)) |sin(k pi d)|, and mixing halves them.
    """
    if not (harmonic >= 1 and harmonic % 2 == 1 and 0 < duty <= 0.5):
        raise ValueError(f"harmonic {harmonic} must be odd and positive, duty {duty} in (0, 0.5]")
    return 2.0 / (np.pi * harmonic) * abs(np.sin(harmonic * np.pi * duty))


# Conversion factor: sqrt(2)/pi for the 25% pair, 2/pi for a 50% pair
COMMUTATION = harmonic_factor(1)


def folding_weight(harmonic, duty=DUTY):
    """Power weight of the k-th odd LO harmonic against the fundamental, (c_k / c_1)^2; 1/k^2 at 25% and 50%."""
    return (harmonic_factor(harmonic, duty) / harmonic_factor(1, duty)) ** 2


def db(ratio):
    return 20.0 * np.log10(ratio)


def conversion_gain(transfer_s, transimpedance_ohm, commutation=COMMUTATION, rf_division=1.0):
    """G = gm_rf * k_rf * k_bb * Z_T, from the matched input voltage to the differential baseband voltage.

    transfer_s (gm_rf) is the RF current into the held-on switch per volt at the matched input, and Z_T the
    TIA's baseband voltage per unit of differential current (IFP minus IFN). With the LO running, the
    switches take k_rf (rf_division) of the held switch's RF current, and each channel passes k_bb
    (commutation) of it to baseband; the quad bench measures both. One ideal 25% switch has k_rf = 1 and
    k_bb = sqrt(2)/pi, the defaults. No commutating wave of +1 and -1 passes more than 2/pi.
    """
    transfer = np.asarray(transfer_s, dtype=float)
    if not (np.all(transfer > 0) and transimpedance_ohm > 0):
        raise ValueError("transfer and transimpedance must be positive")
    if not (0 < commutation <= harmonic_factor(1, duty=0.5) and 0 < rf_division <= 1.5):
        raise ValueError(f"k_bb = {commutation} must lie in (0, 2/pi] and k_rf = {rf_division} in (0, 1.5]")
    return transfer * rf_division * commutation * transimpedance_ohm


def source_resistance(conductances, duty=DUTY):
    """Differential resistance that the switch pair and LNA present at baseband, R = 2 / sum(c_k^2 G_k).

    G_k is the real part of the look-back admittance at the k-th odd LO harmonic. A differential voltage v
    across the IF nodes reaches the RF node as w(t) v / 2, and the current returns through w(t), so the
    baseband current in the port is sum(c_k^2 G_k) v / 2. Harmonics above the last one given are taken at
    the last one's conductance; all odd c_k^2 add up to d, the duty of one pulse.
    """
    harmonics = np.array(sorted(conductances))
    values = np.array([conductances[k] for k in harmonics], dtype=float)
    if harmonics.size == 0 or np.any(harmonics % 2 == 0) or np.any(harmonics < 1):
        raise ValueError("conductances are keyed by odd harmonics 1, 3, 5 ...")
    if not np.all(values > 0):
        raise ValueError("look-back conductances must be positive")
    weights = np.array([harmonic_factor(k, duty) ** 2 for k in harmonics])
    tail = duty - weights.sum()
    weighted = np.sum(values * weights) + values[-1] * tail
    return 2.0 / weighted


def gain_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


# NOISE FACTOR
def source_noise_current(transfer_s, source_ohm=SOURCE_OHM, t0=T0):
    """Source's own noise current into the switch, A/sqrt(Hz); the transfer is per volt at the matched input,
    which is half the EMF."""
    return np.sqrt(4.0 * BOLTZMANN * t0 * source_ohm) * transfer_s / 2.0


def folded_noise_factor(device_currents, transfers, fundamental_transfer, duty=DUTY, source_ohm=SOURCE_OHM,
                        t0=T0):
    """F_fold = sum_k w_k (i_dev,k^2 + i_src,k^2) / i_src,1^2 over the odd LO harmonics k above the first.

    device_currents and transfers are keyed by harmonic: the devices' noise current into the held-on switch
    (A/sqrt(Hz)) and the switch current per volt at the matched input, both at k fLO. w_k is folding_weight.
    """
    if sorted(device_currents) != sorted(transfers) or not device_currents or 1 in device_currents:
        raise ValueError(f"device currents {sorted(device_currents)} and transfers {sorted(transfers)} "
                         "must name the same harmonics above the first")
    values = list(device_currents.values()) + list(transfers.values())
    if not (fundamental_transfer > 0 and all(np.isfinite(value) and value >= 0 for value in values)):
        raise ValueError("folding needs finite, non-negative currents and transfers and a positive fundamental")

    source_fundamental = source_noise_current(fundamental_transfer, source_ohm, t0)
    folded = 0.0
    for k, device in device_currents.items():
        source = source_noise_current(transfers[k], source_ohm, t0)
        folded += folding_weight(k, duty) * (device**2 + source**2)
    return folded / source_fundamental**2


def baseband_noise_factor(baseband_density, gain, source_ohm=SOURCE_OHM, t0=T0):
    """N_bb / (2 G^2 k T0 Rs), G referred to half the source EMF, N_bb the square of the baseband density."""
    if not (baseband_density >= 0 and gain > 0):
        raise ValueError("the baseband density must not be negative and the gain must be positive")
    return baseband_density**2 / (2.0 * gain**2 * BOLTZMANN * t0 * source_ohm)


def dsb_noise_factor(lna_noise_factor, folded_factor, baseband_density, gain, source_ohm=SOURCE_OHM, t0=T0):
    """F = F_LNA + F_fold + N_bb / (2 G^2 k T0 Rs)."""
    if not (lna_noise_factor >= 1 and folded_factor >= 0):
        raise ValueError("F_LNA must be at least 1 and the folded term not negative")
    return lna_noise_factor + folded_factor + baseband_noise_factor(baseband_density, gain, source_ohm, t0)


def noise_figure_db(noise_factor):
    return 10.0 * np.log10(noise_factor)


def ssb_noise_factor(dsb_factor):
    """One sideband carries the signal and both carry noise."""
    return 2.0 * dsb_factor


def trim_yield(trimmed_gains_db, target_db=33.0, window_db=1.0):
    """Fraction of samples whose trimmed gain lies within the window of the target."""
    gains = np.asarray(trimmed_gains_db, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)):
        raise ValueError("trim yield needs finite gains")
    return float(np.mean(np.abs(gains - target_db) <= window_db))
