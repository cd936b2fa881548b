from rxfe import noise
from rxfe.logs import read_figures
from rxfe.trim import CODES, MIDDLE_CODE

SOURCE_OHM = 50.0

# The OTA and its feedback network are left out: their own RF noise at the IF node does not reach
# baseband, where the baseband estimate counts them. The switch belongs to the LNA figure.
BASEBAND_CELLS = (".xota.", ".xfb.")


def gains_by_code(text):
    figures = read_figures(text, [f"gain_code_{code}" for code in CODES])
    return {code: figures[f"gain_code_{code}"] for code in CODES}


def lna_noise_figure_db(text, summary):
    """LNA and switch noise figure from the run's input-referred density and its noise summary."""
    density = read_figures(text, ["input_noise_density"])["input_noise_density"]
    contributions, total = noise.read_summary(summary)
    share = noise.share_outside(contributions, total, BASEBAND_CELLS)
    return noise.noise_figure_db(density * share**0.5, SOURCE_OHM)


def figures(text, summary):
    gains = gains_by_code(text)
    return {
        "nf_db": lna_noise_figure_db(text, summary),
        "reach_down_db": gains[MIDDLE_CODE] - gains[0],
        "reach_up_db": gains[15] - gains[MIDDLE_CODE],
        "largest_step_db": max(abs(gains[c + 1] - gains[c]) for c in range(15)),
    }
