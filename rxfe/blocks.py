from dataclasses import dataclass
from pathlib import Path

from rxfe import lna, model, noise, quad, spice, store, trim
from rxfe.logs import read_figures

HARMONICS = (1, 3, 5)
STORE = "build/runs"  # ngspice runs kept by their inputs, shared by the benches of one project tree
BASEBAND_FIGURES = ("transimpedance_ohm", "transimpedance_1mhz_ohm", "corner_hz", "output_noise_1mhz", "noise_gain",
                    "noise_gain_1mhz")
BASEBAND_GROUPS = {"ota": "xota.", "rf": "xfb.", "bias": "xbias."}


def transfers(text):
    """RF current into the held-on switch per volt at the matched input (S), at every code."""
    figures = read_figures(text, [f"transfer_code_{code}" for code in trim.CODES])
    return {code: figures[f"transfer_code_{code}"] for code in trim.CODES}


def lookback_conductances(text):
    """Real part of the held-on switch's look-back admittance (S) at each odd LO harmonic."""
    figures = read_figures(text, [f"lookback_g_h{k}" for k in HARMONICS])
    return {k: figures[f"lookback_g_h{k}"] for k in HARMONICS}


@dataclass
class Parameters:
    """What the model takes from the block simulations at one corner."""

    transfers: dict
    source_ohm: float
    transimpedance_ohm: float
    transimpedance_1mhz_ohm: float
    corner_hz: float
    baseband_noise: float  # differential output, V/sqrt(Hz) at 1 MHz
    baseband_shares: dict
    noise_gain: float  # 1 + 2 Rf / Rsrc at DC
    noise_gain_1mhz: float
    quad_factors: quad.Factors  # k_rf and k_bb from the quad bench

    @property
    def k_rf(self):
        """The RF current into the commutating switches over the held-on switch's."""
        return self.quad_factors.k_rf

    @property
    def k_bb(self):
        """The I channel's baseband current per RF current amplitude, in place of sqrt(2)/pi."""
        return self.quad_factors.k_bb

    @property
    def ota_input_noise(self):
        """The OTA's differential input-referred density at 1 MHz, V/sqrt(Hz)."""
        return self.baseband_noise * self.baseband_shares["ota"] ** 0.5 / self.noise_gain_1mhz

    def gain(self, code, at_1mhz=False):
        """G = transfer * k_rf * k_bb * Z_T at `code`."""
        transimpedance = self.transimpedance_1mhz_ohm if at_1mhz else self.transimpedance_ohm
        return float(model.conversion_gain(self.transfers[code], transimpedance, commutation=self.k_bb,
                                           rf_division=self.k_rf))

    def gain_db(self, code):
        return float(model.db(self.gain(code)))

    def baseband_factor(self, code):
        """The baseband share of the noise factor at 1 MHz after trim to `code`."""
        return float(model.baseband_noise_factor(self.baseband_noise, self.gain(code, at_1mhz=True)))

    def dsb_factor(self, code, lna_nf_db, folded_factor):
        """DSB noise factor at 1 MHz after trim to `code`, F_LNA and the folded term taken at that code."""
        lna_factor = 10.0 ** (lna_nf_db / 10.0)
        return float(model.dsb_noise_factor(lna_factor, folded_factor, self.baseband_noise,
                                            self.gain(code, at_1mhz=True)))

    def table_error_db(self, code, offsets):
        """The table's offset for `code` minus the model's own gain step from the middle code at this corner."""
        return offsets[code] - (self.gain_db(code) - self.gain_db(trim.MIDDLE_CODE))


def baseband_shares(summary):
    """Share of the baseband output noise power of the OTA, the feedback network and the bias cell."""
    contributions, total = noise.read_summary(summary)
    totals, power = noise.checked_totals(contributions, total)
    shares = {}
    for group, path in BASEBAND_GROUPS.items():
        members = [value**2 for name, value in totals.items() if path in name]
        if not members:
            raise ValueError(f"no device of the {group} group ({path}) in the baseband noise summary")
        shares[group] = sum(members) / power
    return shares


def parameters(lna_text, baseband_text, baseband_summary, source_ohm, quad_text):
    figures = read_figures(baseband_text, BASEBAND_FIGURES)
    return Parameters(transfers(lna_text), source_ohm, figures["transimpedance_ohm"],
                      figures["transimpedance_1mhz_ohm"], figures["corner_hz"], figures["output_noise_1mhz"],
                      baseband_shares(baseband_summary), figures["noise_gain"], figures["noise_gain_1mhz"],
                      quad.factors(quad_text))


@dataclass
class Run:
    text: str
    folder: Path

    @property
    def summary(self):
        return (self.folder / "noise_summary.txt").read_text()

    def harmonic_summaries(self):
        return {k: (self.folder / f"noise_summary_h{k}.txt").read_text() for k in lna.FOLDED_HARMONICS}


class Blocks:
    """Runs the benches that feed the model, each in a folder of its own inside the bench's folder."""

    def __init__(self, root, folder, header, netlist):
        self.root, self.folder, self.header, self.netlist = Path(root), Path(folder), header, netlist

    def run(self, bench, name, **params):
        """One bench deck with some parameters set; a run of the same inputs by another bench is shared
        through the store (rxfe/store.py)."""
        deck = spice.deck_from_bench(self.root / "benches" / bench, self.root, self.header, self.netlist, params)
        return Run(store.run(deck, self.folder / name, name, self.store), self.folder / name)

    @property
    def store(self):
        return self.root / STORE

    def lna(self, code):
        return self.run("lna.sp", f"lna_code{code}", code=code)

    def quad(self, middle):
        """The quad bench driven through the Norton network that the lna run's look-back impedance gives."""
        network = quad.norton_network(quad.lna_output_impedances(middle.text))
        return self.run("quad.sp", "quad", code=trim.MIDDLE_CODE,
                        **{name: f"{value:.6g}" for name, value in network.items()})

    def model_parameters(self, middle):
        """Baseband bench driven from the source resistance that the lna run's look-back admittance gives, and
        the quad bench driven from the LNA side's impedance."""
        source_ohm = float(model.source_resistance(lookback_conductances(middle.text)))
        baseband = self.run("baseband.sp", "baseband", code=trim.MIDDLE_CODE, rsource=f"{source_ohm:.6g}")
        summary = (baseband.folder / "baseband_noise_summary.txt").read_text()
        return parameters(middle.text, baseband.text, summary, source_ohm, self.quad(middle).text)


def model_at_middle_code(blocks):
    """The middle-code lna run, the model's parameters, and its gain there, which is the trim's reading."""
    middle = blocks.lna(trim.MIDDLE_CODE)
    found = blocks.model_parameters(middle)
    return middle, found, found.gain_db(trim.MIDDLE_CODE)


TABLE_END_CODES = (0, 15)


def table_errors(found, offsets):
    """The trim table's error at the end codes at this corner, against the model's own steps."""
    return {f"table_error_code{c}_db": found.table_error_db(c, offsets) for c in TABLE_END_CODES}


def model_figures(found, code, selected):
    """The model's figures at the selected code, and what explains them."""
    lna_nf_db = lna.lna_noise_figure_db(selected.text, selected.summary)
    folding = lna.folding(selected.text, selected.harmonic_summaries(), code)
    folded = folding["folded_noise_factor"]
    dsb = found.dsb_factor(code, lna_nf_db, folded)
    figures = {
        "model_gain_db": found.gain_db(code),
        "k_rf": found.k_rf,
        "k_bb": found.k_bb,
        "quad_i_phase_deg": found.quad_factors.i_phase_deg,
        "quad_q_phase_deg": found.quad_factors.q_phase_deg,
        "quad_settling_db": found.quad_factors.settling_db,
        "lna_nf_db": lna_nf_db,
        "dsb_nf_db": float(model.noise_figure_db(dsb)),
        "ssb_nf_db": float(model.noise_figure_db(model.ssb_noise_factor(dsb))),
        "dsb_nf_unfolded_db": float(model.noise_figure_db(dsb - folded)),
        "baseband_noise_factor": found.baseband_factor(code),
        "source_ohm": found.source_ohm,
        "transimpedance_ohm": found.transimpedance_ohm,
        "baseband_corner_mhz": found.corner_hz / 1e6,
        "baseband_noise_nv": found.baseband_noise * 1e9,
        "ota_noise_gain": found.noise_gain,
        "ota_noise_gain_1mhz": found.noise_gain_1mhz,
        "ota_input_noise_1mhz_nv": found.ota_input_noise * 1e9,
        "s11_max_db": read_figures(selected.text, ["s11_max_db"])["s11_max_db"],
    }
    figures.update(folding)
    figures.update({f"baseband_share_{group}": share for group, share in found.baseband_shares.items()})
    figures.update({f"model_gain_code_{c}_db": found.gain_db(c) for c in trim.CODES})
    return figures
