from rxfe import threephase
from rxfe.logs import read_figures

PHASES = (0, 120, 240)
CHANNELS = ("i", "q")
SWITCHES = ("ip", "in", "qp", "qn")
SUPPLIES = ("lna", "ota_i", "ota_q", "bias", "gatebias")


def readings(text, window):
    """One averaged quantity ('bbi', 'bbq_early', 'rf_cos', ...) at the three tone phases."""
    figures = read_figures(text, [f"{window}_{phase}" for phase in PHASES])
    return [figures[f"{window}_{phase}"] for phase in PHASES]


def gain_db(text, window="bbi"):
    """Three-phase gain of one window, the I channel's settled one unless named."""
    output = threephase.amplitude(readings(text, window), PHASES)
    return threephase.gain_db(output, read_figures(text, ["input_amplitude_v"])["input_amplitude_v"])


def settling_db(text):
    """Change of the three-phase gain over the last 50 ns of the run, the larger of the two channels."""
    return max(abs(gain_db(text, f"bb{channel}") - gain_db(text, f"bb{channel}_early")) for channel in CHANNELS)


def largest(text, kind):
    """Largest of the per-switch, per-phase maxima 'vgs_ip_0' ... 'vgd_qn_240' for kind 'vgs' or 'vgd'."""
    names = [f"{kind}_{switch}_{phase}" for switch in SWITCHES for phase in PHASES]
    return max(read_figures(text, names).values())


def mean_over_phases(text, name):
    figures = read_figures(text, [f"{name}_{phase}" for phase in PHASES])
    return sum(figures.values()) / len(PHASES)


def power_mw(text):
    """Supply power averaged over the three runs."""
    return mean_over_phases(text, "power_mw")


def iq_figures(text):
    return threephase.iq_figures(readings(text, "bbi"), readings(text, "bbq"), PHASES)


def figures(text):
    iq = iq_figures(text)
    result = {
        "gain_db": gain_db(text),
        "q_gain_db": gain_db(text, "bbq"),
        "iq_gain_error_db": iq["gain_error_db"],
        "iq_phase_error_deg": iq["phase_error_deg"],
        "image_rejection_db": iq["image_rejection_db"],
        "i_phase_deg": iq["i_phase_deg"],
        "q_phase_deg": iq["q_phase_deg"],
        "settling_db": settling_db(text),
        "power_mw": power_mw(text),
    }
    result.update({f"{supply}_ma": mean_over_phases(text, f"{supply}_ma") for supply in SUPPLIES})
    result.update({
        "switch_vgs_max_v": largest(text, "vgs"),
        "switch_vgd_max_v": largest(text, "vgd"),
        "gate_high_v": mean_over_phases(text, "gate_high"),
        "gate_low_v": mean_over_phases(text, "gate_low"),
        "gate_bias_v": mean_over_phases(text, "gate_bias"),
        "output_cm_i_v": mean_over_phases(text, "output_cm_i"),
        "output_cm_q_v": mean_over_phases(text, "output_cm_q"),
    })
    result.update(stage_figures(text))
    return result


# STAGES
OUTPUTS = ("ip", "in", "qp", "qn")


def rf_current_a(text):
    """Amplitude of the switches' RF current: the mean of the three-phase amplitudes of its projections on
    the LO's cosine and sine ('rf_cos_N', 'rf_sin_N'), each of which carries the whole amplitude."""
    return sum(threephase.amplitude(readings(text, kind), PHASES) for kind in ("rf_cos", "rf_sin")) / 2


def stage_figures(text):
    """What each stage does at the run's level: the LNA's RF current into the switches, the I channel's
    baseband per RF current (switches and TIA), the OTA outputs' largest current and their headroom.

    The RF current is the three-phase amplitude of its projections on the LO's cosine and sine, which
    drops the LO's own feedthrough; the two projections are averaged.
    """
    input_amplitude = read_figures(text, ["input_amplitude_v"])["input_amplitude_v"]
    supply = read_figures(text, ["supply_v"])["supply_v"]
    rf_current = rf_current_a(text)
    baseband = threephase.amplitude(readings(text, "bbi"), PHASES)
    currents = read_figures(text, [f"ota_out_{name}_{phase}" for name in OUTPUTS for phase in PHASES])
    highs = read_figures(text, [f"out_max_{name}_{phase}" for name in OUTPUTS for phase in PHASES])
    lows = read_figures(text, [f"out_min_{name}_{phase}" for name in OUTPUTS for phase in PHASES])
    return {
        "rf_current_ma": rf_current * 1e3,
        "rf_transfer_s": rf_current / input_amplitude,
        "baseband_per_rf_ohm": baseband / rf_current,
        "ota_output_ua_max": max(abs(value) for value in currents.values()) * 1e6,
        "output_headroom_v": min(min(supply - value for value in highs.values()), min(lows.values())),
    }


# COMMUTATION BENCH
INJECTED_A = 10e-6


def commutation_figures(text):
    """Held-switch model's factors as the commutating receiver shows them, from the commutation bench's log.

    The RF current is the fundamental of the four switch currents (rf_current_a). The baseband current is
    the I pair's difference. The injected runs drive +10 uA and then -10 uA into IFIP (out of IFIN), a
    differential current of twice that.
    """
    figures = read_figures(text, ["input_amplitude_v", "injected_bb_plus", "injected_bb_minus"])
    rf_current = rf_current_a(text)
    baseband_current = threephase.amplitude(readings(text, "idc"), PHASES)
    baseband = threephase.amplitude(readings(text, "bb"), PHASES)
    injected = (figures["injected_bb_plus"] - figures["injected_bb_minus"]) / 2
    return {
        "rf_transfer_s": rf_current / figures["input_amplitude_v"],
        "commutation_factor": baseband_current / rf_current,
        "tia_transimpedance_ohm": baseband / baseband_current,
        "gain_db": threephase.gain_db(baseband, figures["input_amplitude_v"]),
        "injected_transimpedance_ohm": injected / (2 * INJECTED_A),
    }
