from rxfe import threephase
from rxfe.logs import read_figures

PHASES = (0, 120, 240)
SWITCH_NODES = ("p", "n")


def gain_db(text, window="bb"):
    names = [f"{window}_{phase}" for phase in PHASES] + ["input_amplitude_v"]
    figures = read_figures(text, names)
    output = threephase.amplitude([figures[f"{window}_{phase}"] for phase in PHASES], PHASES)
    return threephase.gain_db(output, figures["input_amplitude_v"])


def settling_db(text):
    """Rise of the three-phase gain over the last 50 ns of the run; its magnitude, in dB."""
    return abs(gain_db(text) - gain_db(text, "bb_early"))


def largest(text, kind):
    """Largest of the per-switch, per-phase maxima 'vgs_p_0' ... 'vgd_n_240' for kind 'vgs' or 'vgd'."""
    names = [f"{kind}_{switch}_{phase}" for switch in SWITCH_NODES for phase in PHASES]
    return max(read_figures(text, names).values())


def power_mw(text):
    """Supply power averaged over the three runs."""
    figures = read_figures(text, [f"power_mw_{phase}" for phase in PHASES])
    return sum(figures.values()) / len(PHASES)


def figures(text):
    return {
        "gain_db": gain_db(text),
        "settling_db": settling_db(text),
        "power_mw": power_mw(text),
        "switch_vgs_max_v": largest(text, "vgs"),
        "switch_vgd_max_v": largest(text, "vgd"),
    }


# COMMUTATION BENCH
INJECTED_A = 10e-6


def commutation_figures(text):
    """Held-switch model's factors as the commutating receiver shows them, from the commutation bench's log.

    The RF current is the fundamental of both switch currents, projected on the LO's cosine and sine; across
    the three tone phases each projection carries the whole amplitude, and their mean is taken. The injected
    runs drive +10 uA and then -10 uA into IFP (out of IFN), a differential current of twice that.
    """
    names = [f"{kind}_{phase}" for kind in ("bb", "idc", "rf_cos", "rf_sin") for phase in PHASES]
    figures = read_figures(text, names + ["input_amplitude_v", "injected_bb_plus", "injected_bb_minus"])

    def amplitude(kind):
        return threephase.amplitude([figures[f"{kind}_{phase}"] for phase in PHASES], PHASES)

    rf_current = (amplitude("rf_cos") + amplitude("rf_sin")) / 2
    baseband_current = amplitude("idc")
    baseband = amplitude("bb")
    injected = (figures["injected_bb_plus"] - figures["injected_bb_minus"]) / 2
    return {
        "rf_transfer_s": rf_current / figures["input_amplitude_v"],
        "commutation_factor": baseband_current / rf_current,
        "tia_transimpedance_ohm": baseband / baseband_current,
        "gain_db": threephase.gain_db(baseband, figures["input_amplitude_v"]),
        "injected_transimpedance_ohm": injected / (2 * INJECTED_A),
    }
