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
