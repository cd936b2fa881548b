"""The switch quad alone with its real four-phase LO (benches/quad.sp): the model's two commutation factors.

k_rf is the RF current into the four switches with the LO running over that with I+ held on and the other
three off, from the same Norton source, so that transfer * k_rf is the commutating RF current per volt at the
matched input. k_bb is the I channel's baseband current per RF current amplitude with the LO running, which
replaces the ideal 25% switch's sqrt(2)/pi.

Both are read with each channel's IF nodes shorted at baseband, so transfer * k_rf * k_bb is the quad's Norton
(short-circuit) baseband current, which the baseband bench's transimpedance, driven through the translated
source resistance, turns into the output voltage. Metered into the TIAs alone, as in the commutating receiver,
both factors read lower by the share of the baseband current that the source resistance takes (about 2% of
the product at tt), which that transimpedance already counts.
"""
import cmath
import math
from dataclasses import dataclass

import numpy as np

from rxfe import chain, model, threephase
from rxfe.logs import read_figures

LO_HZ = 2.44e9
PHASES = chain.PHASES
HARMONICS = (1, 3, 5)

# Sanity windows. No commutating wave of +1 and -1 passes more than 2/pi of the RF current to baseband
# (a 50% square wave does). The RF current with the LO running is the held switch's less what the crossings
# cost, so a k_rf far from 1 is a slip of the reading, not a circuit.
K_RF_RANGE = (0.5, 1.2)
K_BB_MAX = model.harmonic_factor(1, duty=0.5)

# Each switch conducts while its LO phase is high: I+ over the first quarter of the LO period after LO0's
# rising edge, Q+ over the second. The RF phase at which a channel's baseband current peaks lies inside its
# positive switch's quarter.
CHANNEL_QUARTERS = {"i": (0.0, 90.0), "q": (90.0, 180.0)}

# The RF current's part that turns with the tone's phase is zero but for rounding and unequal settling of
# the three runs (0.06% of the rest at tt).
ROTATION_TOLERANCE = 0.02

# The IF nodes sit at the TIAs' output common mode, VDD/2, once the OTAs and their bias have started.
IF_CM_SHARE = (0.4, 0.6)


class CommutationError(ValueError):
    """The quad bench's readings do not describe a commutating quad."""


# LNA SIDE

def lna_output_impedances(text):
    """Impedance (ohm) at the switches' common node seen by the held-on switch in the lna bench, by harmonic."""
    names = [f"lna_out_{part}_h{k}" for k in HARMONICS for part in ("r", "x")]
    figures = read_figures(text, names)
    return {k: complex(figures[f"lna_out_r_h{k}"], figures[f"lna_out_x_h{k}"]) for k in HARMONICS}


def network_impedance(network, harmonic, lo_hz=LO_HZ):
    """Z = 1/(j w Cs) + Rp / (1 + j w Rp Cp) of the bench's Norton network at a harmonic of the LO."""
    omega = 2 * math.pi * lo_hz * harmonic
    series_c, parallel_r, parallel_c = network["source_c"], network["source_r"], network["source_p"]
    return 1 / (1j * omega * series_c) + parallel_r / (1 + 1j * omega * parallel_r * parallel_c)


def norton_network(impedances, lo_hz=LO_HZ):
    """Cs in series with Rp || Cp, equal to the impedance at the fundamental and closest at 3 and 5 times it.

    For each Cs, the fundamental fixes Rp and Cp (the rest of the impedance as an admittance); Cs is then the
    one whose network misses the harmonics least in relative terms, searched on a log grid and refined.
    """
    if sorted(impedances) != list(HARMONICS):
        raise ValueError(f"impedances at harmonics {sorted(impedances)}, need {list(HARMONICS)}")
    if not all(math.isfinite(z.real) and math.isfinite(z.imag) for z in impedances.values()):
        raise ValueError("impedances must be finite")
    fundamental = impedances[1]
    if not (fundamental.real > 0 and fundamental.imag < 0):
        raise ValueError(f"the LNA side must be resistive and capacitive at the LO frequency, is {fundamental:.4g}")
    omega = 2 * math.pi * lo_hz

    def network(series_c):
        rest = 1 / (fundamental - 1 / (1j * omega * series_c))
        return {"source_c": series_c, "source_r": 1 / rest.real, "source_p": rest.imag / omega}

    def miss(series_c):
        found = network(series_c)
        if not (found["source_r"] > 0 and found["source_p"] >= 0):
            return math.inf
        return sum(abs(network_impedance(found, k, lo_hz) / impedances[k] - 1) ** 2 for k in HARMONICS[1:])

    # Cs must leave the fundamental's reactance a capacitive rest: 1/(w Cs) < -X.
    lowest = 1 / (omega * -fundamental.imag)
    grid = lowest * np.logspace(0, 3, 3001)[1:]
    for _ in range(3):
        misses = [miss(c) for c in grid]
        best = int(np.argmin(misses))
        if not math.isfinite(misses[best]):
            raise ValueError("no series capacitor leaves a positive resistance and capacitance")
        grid = np.linspace(grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)], 201)
    return network(grid[int(np.argmin([miss(c) for c in grid]))])


# READING THE QUAD BENCH

def _window(text, name, window):
    return chain.readings(text, f"{name}_early" if window == "early" else name)


def rf_phasor(cosines, sines):
    """P = A e^(j psi0) of an RF current A cos(w t - psi), from its LO-cosine and -sine projections at the three
    tone phases. The tone is sin(w t + theta), so psi = psi0 - theta turns against theta and the LO's own
    feedthrough, the same in every run, drops out of the sum. A part that turns with theta instead means
    that the projections are swapped or of the wrong sign; it fails."""
    projections = [c + 1j * s for c, s in zip(cosines, sines)]
    against = sum(p * cmath.exp(1j * math.radians(phase)) for p, phase in zip(projections, PHASES)) / 3
    along = sum(p * cmath.exp(-1j * math.radians(phase)) for p, phase in zip(projections, PHASES)) / 3
    if not abs(along) < ROTATION_TOLERANCE * abs(against):
        raise CommutationError(f"the RF current turns with the tone's phase ({abs(along):.3g} A) rather than "
                               f"against it ({abs(against):.3g} A): its LO cosine and sine projections are "
                               "swapped or of the wrong sign")
    return against


def _peak_phase_deg(baseband, rf):
    """RF phase psi (degrees, 0 to 360) at which a channel's baseband current peaks: the baseband reading at
    tone phase theta is k A cos(psi0 - theta - psi_c), so Y P = k A^2 e^(j psi_c)."""
    return math.degrees(cmath.phase(baseband * rf)) % 360.0


@dataclass
class Factors:
    k_rf: float          # RF current with the LO running over the held-on switch's
    k_bb: float          # the I channel's baseband current per RF current amplitude
    i_phase_deg: float   # RF phase at which the I channel's baseband current peaks
    q_phase_deg: float
    settling_db: float   # change of k_rf * k_bb from the window before the last


def _window_factors(text, window, held, norton):
    rf = rf_phasor(_window(text, "rf_cos", window), _window(text, "rf_sin", window))
    amplitude = abs(rf)
    if not amplitude > 0:
        raise CommutationError("the switches carry no RF current at the tone")
    i_bb = threephase.phasor(_window(text, "idc", window), PHASES)
    q_bb = threephase.phasor(_window(text, "qdc", window), PHASES)
    return amplitude / norton / held, abs(i_bb) / amplitude, _peak_phase_deg(i_bb, rf), _peak_phase_deg(q_bb, rf)


def factors(text):
    """k_rf and k_bb from the quad bench's log, checked against a commutating quad."""
    figures = read_figures(text, ["held_rf_per_norton", "norton_amplitude_a", "if_cm_v", "supply_v"])
    held, norton = figures["held_rf_per_norton"], figures["norton_amplitude_a"]
    if not (held > 0 and norton > 0):
        raise CommutationError(f"held RF current {held} and Norton amplitude {norton} must be positive")
    cm_share = figures["if_cm_v"] / figures["supply_v"]
    if not IF_CM_SHARE[0] < cm_share < IF_CM_SHARE[1]:
        raise CommutationError(f"the IF nodes sit at {cm_share:.2f} of the supply: the TIAs or their bias did "
                               "not start")

    k_rf, k_bb, i_phase, q_phase = _window_factors(text, "last", held, norton)
    early_rf, early_bb, _, _ = _window_factors(text, "early", held, norton)
    for channel, phase in (("i", i_phase), ("q", q_phase)):
        low, high = CHANNEL_QUARTERS[channel]
        if not low < phase < high:
            raise CommutationError(f"the {channel.upper()} channel's baseband current peaks at RF phase "
                                   f"{phase:.1f} deg, outside its positive switch's quarter ({low:.0f} to "
                                   f"{high:.0f}): a pair or an LO phase is swapped")
    if not K_RF_RANGE[0] <= k_rf <= K_RF_RANGE[1]:
        raise CommutationError(f"k_rf = {k_rf:.4g} outside {K_RF_RANGE}")
    if not 0 < k_bb <= K_BB_MAX:
        raise CommutationError(f"k_bb = {k_bb:.4g} above 2/pi, which no commutating wave passes")
    settling = float(model.db(k_rf * k_bb / (early_rf * early_bb)))
    return Factors(k_rf, k_bb, i_phase, q_phase, settling)
