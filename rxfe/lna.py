import re

from rxfe import model, noise
from rxfe.logs import read_figures
from rxfe.trim import CODES, MIDDLE_CODE

SOURCE_OHM = 50.0

# The OTAs and their feedback networks are left out: their own RF noise at the IF node does not reach
# baseband, where the baseband estimate counts them. The switches belong to the LNA figure.
BASEBAND_CELLS = (".xotai.", ".xotaq.", ".xfbi.", ".xfbq.")


def gains_by_code(text):
    figures = read_figures(text, [f"gain_code_{code}" for code in CODES])
    return {code: figures[f"gain_code_{code}"] for code in CODES}


def lna_noise_figure_db(text, summary, density_name="input_noise_density"):
    """LNA and switch noise figure from the run's input-referred density and its noise summary."""
    density = read_figures(text, [density_name])[density_name]
    contributions, total = noise.read_summary(summary)
    share = noise.share_outside(contributions, total, BASEBAND_CELLS)
    return noise.noise_figure_db(density * share**0.5, SOURCE_OHM)


def noise_figures_by_code(text, summaries):
    """LNA noise figure at every code, from the per-code densities and noise summaries {code: text}."""
    return {code: lna_noise_figure_db(text, summaries[code], f"input_noise_density_code_{code}") for code in CODES}


TOP_CODE_FIGURES = ("source_current_code15_ma", "drain_code15_v", "s11_code15_db")


def figures(text, summary):
    gains = gains_by_code(text)
    result = {
        "nf_db": lna_noise_figure_db(text, summary),
        "reach_down_db": gains[MIDDLE_CODE] - gains[0],
        "reach_up_db": gains[15] - gains[MIDDLE_CODE],
        "largest_step_db": max(abs(gains[c + 1] - gains[c]) for c in range(15)),
    }
    result.update(read_figures(text, TOP_CODE_FIGURES))
    return result


# NOISE SHARES
# Each group is matched against the device paths in the noise summary; the rest is what none of them takes.
# The switch group is the whole quad, its gate-bias resistors included; of its devices only the held-on
# I+ switch conducts.
SCHEMATIC_DEVICES = {"m1": ["xm1"], "cascode": ["xm3"], "m2": ["xm2"], "rd": ["xrd"]}
CELL_GROUPS = {"switches": ".xquad.", "lg_loss": ".xlg.", "ls_loss": ".xls."}

# An extracted LNA names its devices anew, so they are told apart by their model and gate net.
LNA_TRANSISTORS = {"m1": ("sg13_lv_nmos", "gate"), "cascode": ("sg13_lv_nmos", "casc"), "m2": ("sg13_lv_pmos", "sense")}


def lna_device_lines(netlist):
    """Lines of M1, the cascode, M2 and Rd in the lna subcircuit, found by model and nets."""
    found = re.search(r"(?ims)^\.subckt lna\s.*?^\.ends", netlist)
    if not found:
        raise ValueError("no subcircuit lna in the netlist")
    lines = {role: [] for role in (*LNA_TRANSISTORS, "rd")}
    for line in found.group(0).splitlines():
        words = line.lower().split()
        if len(words) >= 6 and not words[0].startswith("."):
            for role, (model, gate) in LNA_TRANSISTORS.items():
                if words[5] == model and words[2] == gate:
                    lines[role].append(line)
        if len(words) >= 5 and words[4] == "rppd" and {words[1], words[2]} == {"vdd", "drain"}:
            lines["rd"].append(line)
    empty = [role for role, found_lines in lines.items() if not found_lines]
    if empty:
        raise ValueError(f"no device for {', '.join(empty)} in the lna subcircuit")
    return lines


def lna_devices(netlist):
    """Instance names of M1, the cascode, M2 and Rd in the lna subcircuit."""
    return {role: [line.split()[0].lower() for line in lines] for role, lines in lna_device_lines(netlist).items()}


def noise_shares(summary, devices=SCHEMATIC_DEVICES):
    """Share of the output noise power of each device group, and the rest, summing to 1.

    `devices` names the LNA's devices of each group (lna_devices of the simulated netlist). Fails where
    a group finds no device in the summary.
    """
    contributions, total = noise.read_summary(summary)
    totals, power = noise.checked_totals(contributions, total)
    groups = {role: [f".xlna.{name}." for name in names] for role, names in devices.items()}
    groups.update({group: [path] for group, path in CELL_GROUPS.items()})
    shares = {}
    for group, paths in groups.items():
        members = [value for name, value in totals.items() if any(path in name for path in paths)]
        if not members:
            raise ValueError(f"no device of the {group} group ({', '.join(paths)}) in the noise summary")
        shares[group] = sum(value**2 for value in members) / power
    shares["rest"] = 1.0 - sum(shares.values())
    return shares


# LS SEARCH
def secant(function, x0, x1, target, tolerance, iterations=10):
    """x where function(x) = target, by the secant method from x0 and x1; fails if it does not converge."""
    y0, y1 = function(x0) - target, function(x1) - target
    for _ in range(iterations):
        if abs(y1) <= tolerance:
            return x1
        if y1 == y0:
            raise ValueError(f"secant stalled at x = {x1:.4g}: equal values at two points")
        x0, x1 = x1, x1 - y1 * (x1 - x0) / (y1 - y0)
        y0, y1 = y1, function(x1) - target
    if abs(y1) <= tolerance:
        return x1
    raise ValueError(f"secant did not reach {target:.4g} within {tolerance:.2g} in {iterations} steps")


# FEEDBACK FACTORS
def phasor(figures, name):
    """Complex value of the figures NAME_re and NAME_im."""
    return complex(figures[f"{name}_re"], figures[f"{name}_im"])


def feedback_factors(figures):
    """The factors of the fed-back term as complex numbers, from the metered run's phasors.

    Currents are into each device's drain terminal, except fb, which takes M2's current into the source
    node (minus the current into M2's drain).
    """
    m1 = phasor(figures, "i_m1")
    cascode = phasor(figures, "i_cascode")
    m2 = phasor(figures, "i_m2")
    source = phasor(figures, "i_in")
    drain = phasor(figures, "v_drain")
    if m1 == 0 or cascode == 0 or source == 0:
        raise ValueError("a metered current is zero")
    factors = {
        "zd": -drain / cascode,
        "cascode_transfer": cascode / m1,
        "fb": -m2 / m1,
        "m1_gain": m1 / source,
    }
    return factors


# LO HARMONICS
# The lna bench meters the held-on switch at 3 and 5 times the LO frequency, at the code that it starts at.
FOLDED_HARMONICS = (3, 5)


def switch_noise_current(text, summary, harmonic):
    """Noise current into the held-on switch at k fLO (A/sqrt(Hz)) from the devices outside the baseband cells.

    The IF node's output noise is referred through the IF voltage per switch current. The same total comes
    from the input-referred density through the switch current per EMF volt, half the transfer; the two must
    agree within 1%, or the bench's figures are not trusted.
    """
    names = [f"transfer_h{harmonic}", f"ifp_per_switch_current_h{harmonic}", f"input_noise_density_h{harmonic}"]
    figures = read_figures(text, names)
    transfer, per_current, density = (figures[name] for name in names)
    contributions, total = noise.read_summary(summary)
    if not (per_current > 0 and transfer > 0):
        raise ValueError(f"harmonic {harmonic}: the switch's transfer and IF voltage per current must be positive")

    from_output = total / per_current
    from_input = density * transfer / 2.0
    if abs(from_output / from_input - 1.0) > 0.01:
        raise ValueError(f"harmonic {harmonic}: switch noise current {from_output:.4g} from the output and "
                         f"{from_input:.4g} from the input disagree")
    share = noise.share_outside(contributions, total, BASEBAND_CELLS)
    return from_output * share**0.5


def folding(text, summaries, code):
    """The LNA's noise folded from the odd LO harmonics, for a run that starts at `code`.

    `summaries` holds the noise summary at each harmonic ({3: text, 5: text}). Returns the folded term of the
    noise factor and, at each harmonic, the device and source noise currents into the switch and the transfer.
    Most of what folds is the held-on switch's channel noise, which the held bench counts at full weight.
    Harmonics above the fifth are left out; at the fifth's noise current they would add twice its term.
    """
    fundamental = read_figures(text, [f"transfer_code_{code}"])[f"transfer_code_{code}"]
    transfers = {k: read_figures(text, [f"transfer_h{k}"])[f"transfer_h{k}"] for k in FOLDED_HARMONICS}
    currents = {k: switch_noise_current(text, summaries[k], k) for k in FOLDED_HARMONICS}
    result = {"folded_noise_factor": float(model.folded_noise_factor(currents, transfers, fundamental))}
    for k in FOLDED_HARMONICS:
        result[f"switch_noise_current_h{k}"] = currents[k]
        result[f"source_noise_current_h{k}"] = float(model.source_noise_current(transfers[k]))
        result[f"transfer_ratio_h{k}"] = transfers[k] / fundamental
    result["source_noise_current_h1"] = float(model.source_noise_current(fundamental))
    return result
