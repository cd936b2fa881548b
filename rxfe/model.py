import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0

# Baseband share of the RF current in a single-balanced pair driven by a 50% LO: the fundamental of the
# +-1 square wave is 4/pi, and mixing halves it.
COMMUTATION = 2.0 / np.pi


def db(ratio):
    return 20.0 * np.log10(ratio)


def conversion_gain(transfer_s, transimpedance_ohm, commutation=COMMUTATION):
    """G = gm_rf * c * Z_T, from the matched input voltage to the differential baseband voltage.

    transfer_s is the RF current into the held-on switch per volt at the matched input, and Z_T the TIA's
    baseband voltage per unit of differential current (IFP minus IFN).
    """
    transfer = np.asarray(transfer_s, dtype=float)
    if not (np.all(transfer > 0) and transimpedance_ohm > 0 and 0 < commutation <= 1):
        raise ValueError("transfer and transimpedance must be positive, commutation in (0, 1]")
    return transfer * commutation * transimpedance_ohm


def source_resistance(conductances):
    """Differential resistance that the switch pair and LNA present at baseband.

    With the pair commutating, baseband differential current is (4/pi^2) * sum(G_k / k^2) times the
    differential voltage, G_k being the real part of the look-back admittance at the k-th odd LO harmonic.
    Harmonics above the last one given are taken at the last one's conductance.
    """
    harmonics = np.array(sorted(conductances))
    values = np.array([conductances[k] for k in harmonics], dtype=float)
    if harmonics.size == 0 or np.any(harmonics % 2 == 0) or np.any(harmonics < 1):
        raise ValueError("conductances are keyed by odd harmonics 1, 3, 5 ...")
    if not np.all(values > 0):
        raise ValueError("look-back conductances must be positive")
    weights = 1.0 / harmonics.astype(float) ** 2
    tail = np.pi**2 / 8.0 - weights.sum()
    weighted = np.sum(values * weights) + values[-1] * tail
    return np.pi**2 / (2.0 * weighted)


def gain_error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def dsb_noise_factor(lna_noise_factor, baseband_density, gain, source_ohm=SOURCE_OHM, t0=T0):
    """F = F_LNA + N_bb / (2 G^2 k T0 Rs), G referred to half the source EMF, N_bb in V^2/Hz at baseband."""
    if not (lna_noise_factor >= 1 and baseband_density >= 0 and gain > 0):
        raise ValueError("F_LNA must be at least 1, the density not negative and the gain positive")
    return lna_noise_factor + baseband_density**2 / (2.0 * gain**2 * BOLTZMANN * t0 * source_ohm)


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
