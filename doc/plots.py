import argparse
import csv
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch, Rectangle

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxfe import loopgain, trim  # noqa: E402
from rxfe.logs import ReadingError, read_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_cold": "tab:green"}
BAND_GHZ = (2.40, 2.48)
LIMITS = ROOT / "signoff" / "rxfe.limits.toml"
PROJECT_ROWS = ROOT / "signoff" / "rxfe.toml"
SIZE = (6.4, 4.2)  # inches at 100 dpi

CELLS = ("lna", "mixer_quad", "ota", "tia_fb")
LAYERS = {
    "Activ": "tab:green",
    "GatPoly": "tab:red",
    "Metal1": "tab:blue",
    "Metal2": "tab:purple",
    "Metal3": "tab:olive",
    "TopMetal1": "tab:orange",
    "MIM": "tab:cyan",
}

# Run by a Python that has the klayout module, which the project's environment may lack.
DUMP_CELLS = r"""
import json
import sys

import klayout.db as db

layers = json.loads(sys.argv[1])
cells = []
for path in sys.argv[2:]:
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    shapes = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            shapes[name] = []
            continue
        region = db.Region(tops[0].begin_shapes_rec(index)).merged()
        shapes[name] = [
            [(point.x, point.y) for point in polygon.resolved_holes().to_dtype(layout.dbu).each_point_hull()]
            for polygon in region.each()
        ]
    cells.append({"name": tops[0].name, "box": [box.left, box.bottom, box.right, box.top], "shapes": shapes})
print(json.dumps(cells))
"""


class PlotError(Exception):
    """A file or a figure that a plot needs is missing or garbled."""


class Sample(NamedTuple):
    number: int
    reading_db: float
    code: int | None  # None where no code trims the part
    gain_db: float | None


# READING
def read_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        return read_figures(path.read_text(), names)
    except ReadingError as error:
        raise PlotError(f"{path}: {error}") from None


def read_trace(path):
    """Frequency and one real vector from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise PlotError(f"{path}: expected two columns on several lines, found {data.shape[1]} x {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: values that are not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise PlotError(f"{path}: frequencies that do not rise")
    return data[:, 0], data[:, 1]


def read_loop(folder, loop_name):
    """Frequency and loop gain T of one OTA loop, as benches/ota_post.py computes it."""
    voltage = Path(folder) / f"{loop_name}_voltage.txt"
    current = Path(folder) / f"{loop_name}_current.txt"
    for path in (voltage, current):
        if not path.is_file():
            raise PlotError(f"{path}: missing")
    try:
        freq, (vx, vy) = loopgain.read_wrdata(voltage, 2)
        current_freq, (ivt,) = loopgain.read_wrdata(current, 1)
    except ValueError as error:
        raise PlotError(str(error)) from None
    if len(freq) != len(current_freq) or not np.allclose(freq, current_freq):
        raise PlotError(f"{folder}: {loop_name} voltage and current runs have different frequencies")
    return freq, loopgain.tian(vx, vy, ivt)


def read_code(values, path):
    code = values["code"]
    if not code.is_integer() or int(code) not in trim.CODES:
        raise PlotError(f"{path}: code {code} is not one of 0 to 15")
    return int(code)


def code_curve(path, pattern):
    """Codes 0 to 15 and the figure that the log prints for each, named by pattern."""
    names = [pattern.format(code=code) for code in trim.CODES]
    values = read_log(path, names)
    return np.array(trim.CODES), np.array([values[name] for name in names])


def read_sample(path, number, gain_name):
    """One mismatch sample. A log with in_window = 0 and no gain is a part that no code trims."""
    path = Path(path)
    reading_db = read_log(path, ["reading_db"])["reading_db"]
    text = path.read_text()
    if not re.search(rf"^\s*{gain_name}\s*=", text, re.MULTILINE):
        if read_log(path, ["in_window"])["in_window"] != 0:
            raise PlotError(f"{path}: no figure '{gain_name}' in the log")
        return Sample(number, reading_db, None, None)
    values = read_log(path, ["code", gain_name])
    return Sample(number, reading_db, read_code(values, path), values[gain_name])


def read_samples(folder, gain_name):
    """Samples tt_sample_1 to tt_sample_N of one bench folder, with no gap."""
    folder = Path(folder)
    numbers = []
    for entry in folder.glob("tt_sample_*"):
        suffix = entry.name.removeprefix("tt_sample_")
        if not suffix.isdigit():
            raise PlotError(f"{entry}: not a sample folder")
        numbers.append(int(suffix))
    if not numbers:
        raise PlotError(f"{folder}: no tt_sample_K folders")
    numbers.sort()
    if numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{folder}: samples {numbers} are not 1 to {len(numbers)}")
    return [read_sample(folder / f"tt_sample_{number}" / "command.log", number, gain_name) for number in numbers]


def read_limits(paths=(LIMITS, PROJECT_ROWS)):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    try:
        return {
            "gain_db": (rows["conversion_gain"]["min"], rows["conversion_gain"]["max"]),
            "nf_db": rows["lna_nf"]["max"],
            "s11_db": rows["s11"]["max"],
            "image_rejection_db": rows["image_rejection"]["min"],
        }
    except KeyError as error:
        raise PlotError(f"{', '.join(map(str, paths))}: no {error} in the rows") from None


def read_layers(path, names):
    """GDS layer and datatype of each drawing layer, from the kit's layer properties."""
    found = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and name.removesuffix(".drawing") in names and name.endswith(".drawing"):
            layer, datatype = source.split("@")[0].split("/")
            found[name.removesuffix(".drawing")] = (int(layer), int(datatype))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no drawing layer for {', '.join(missing)}")
    return found


def dump_cells(paths, layers):
    if importlib.util.find_spec("klayout") is not None:
        python = sys.executable
    elif os.environ.get("PYTHON_EXE"):
        python = os.environ["PYTHON_EXE"]
    else:
        raise PlotError("no Python with the klayout module: set PYTHON_EXE")
    for path in paths:
        if not path.is_file():
            raise PlotError(f"{path}: missing (make layout builds it)")
    result = subprocess.run(
        [python, "-c", DUMP_CELLS, json.dumps(layers), *map(str, paths)], capture_output=True, text=True
    )
    if result.returncode != 0:
        raise PlotError(f"reading the GDS failed: {result.stderr.strip()}")
    try:
        cells = json.loads(result.stdout)
    except json.JSONDecodeError:
        raise PlotError(f"reading the GDS gave no cell list: {result.stdout[:200]!r}") from None
    if len(cells) != len(paths):
        raise PlotError(f"reading the GDS gave {len(cells)} cells for {len(paths)} files")
    for path, cell in zip(paths, cells):
        if not any(cell["shapes"].values()):
            raise PlotError(f"{path}: no shapes on {', '.join(layers)}")
    return cells


# FIGURES
def corner_frequency(freq, magnitude):
    """First frequency where the magnitude falls 3 dB below its first value, interpolated in log f and dB."""
    level = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise PlotError("the transimpedance never falls 3 dB in the sweep")
    k = below[0]
    above_db = 20.0 * math.log10(magnitude[k - 1] / level)
    under_db = 20.0 * math.log10(magnitude[k] / level)
    share = above_db / (above_db - under_db)
    return 10.0 ** (math.log10(freq[k - 1]) + share * (math.log10(freq[k]) - math.log10(freq[k - 1])))


def in_window(sample, low, high):
    return sample.gain_db is not None and low <= sample.gain_db <= high


def yield_rows(set_name, samples, low, high):
    """One row a sample, then the yield: the mean of in_window over the samples."""
    if not samples:
        raise PlotError(f"{set_name}: no samples")
    rows = []
    for sample in samples:
        code = "" if sample.code is None else sample.code
        gain = "" if sample.gain_db is None else f"{sample.gain_db:.3f}"
        inside = int(in_window(sample, low, high))
        rows.append([set_name, sample.number, f"{sample.reading_db:.3f}", code, gain, inside])
    fraction = sum(row[-1] for row in rows) / len(rows)
    rows.append([set_name, "all", "", "", "", f"{fraction:.3f}"])
    return rows


# PLOTS
def new_figure(run_name, **keywords):
    fig, axes = plt.subplots(figsize=SIZE, dpi=100, layout="constrained", **keywords)
    lines = textwrap.wrap(f"doc/plots.py, run: {run_name}", 110)
    fig.text(0.995, 0.005, "\n".join(lines), ha="right", va="bottom", fontsize=7, color="0.35")
    margin = 0.01 + 0.025 * len(lines)
    fig.get_layout_engine().set(rect=(0, margin, 1, 1 - margin))
    return fig, axes


def save(fig, path):
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"wrote {path}")


def plot_s11(run, out, run_name, limits):
    fig, axes = new_figure(run_name)
    for corner in CORNERS:
        freq, s11 = read_trace(run / "spec" / "lna" / corner / "s11.txt")
        ghz = freq / 1e9
        if ghz[0] > BAND_GHZ[0] or ghz[-1] < BAND_GHZ[1]:
            raise PlotError(f"{run}/spec/lna/{corner}/s11.txt: does not cover 2.40 to 2.48 GHz")
        keep = (ghz >= 2.0) & (ghz <= 2.8)
        axes.plot(ghz[keep], s11[keep], color=COLOURS[corner], label=corner)
    axes.axvspan(*BAND_GHZ, color="0.88", zorder=0, label="2.40 to 2.48 GHz")
    axes.axhline(limits["s11_db"], color="red", linestyle="--", linewidth=1, label=f"limit {limits['s11_db']:g} dB")
    axes.set(xlim=(2.0, 2.8), xlabel="Frequency (GHz)", ylabel="S11 (dB)",
             title=f"Input match at code {trim.MIDDLE_CODE}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, out / "s11.png")


def plot_gain_code(run, out, run_name, limits, gain_name, gain_label, q_gain_name=None):
    low, high = limits["gain_db"]
    fig, axes = new_figure(run_name)
    for corner in CORNERS:
        log = run / "spec" / "trim" / corner / "command.log"
        codes, gains = code_curve(log, "model_gain_code_{code}_db")
        values = read_log(log, ["code", gain_name])
        code = read_code(values, log)
        axes.plot(codes, gains, color=COLOURS[corner], marker="o", markersize=3, label=corner)
        axes.plot(code, values[gain_name], color=COLOURS[corner], marker="*", markersize=13,
                  markeredgecolor="white", linestyle="none")
        if q_gain_name:
            axes.plot(code + 0.3, read_log(log, [q_gain_name])[q_gain_name], color=COLOURS[corner], marker="x",
                      markersize=8, linestyle="none")
    axes.plot([], [], color="0.5", marker="*", markersize=13, linestyle="none", label=f"selected code, {gain_label}")
    if q_gain_name:
        axes.plot([], [], color="0.5", marker="x", markersize=8, linestyle="none", label="selected code, Q")
    axes.axhline(trim.TARGET_DB, color="0.3", linewidth=1)
    for limit in (low, high):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.set(xticks=list(trim.CODES), xlabel="Trim code", ylabel="Conversion gain (dB)",
             title=f"Model's conversion gain, limits {low:g} to {high:g} dB")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, out / "gain_code.png")


def plot_nf_code(run, out, run_name, limits):
    fig, axes = new_figure(run_name)
    for corner in CORNERS:
        codes, nf = code_curve(run / "spec" / "lna" / corner / "post.log", "nf_code_{code}_db")
        axes.plot(codes, nf, color=COLOURS[corner], marker="o", markersize=3, label=corner)
    axes.axhline(limits["nf_db"], color="red", linestyle="--", linewidth=1, label=f"limit {limits['nf_db']:g} dB")
    axes.set(xticks=list(trim.CODES), xlabel="Trim code", ylabel="Noise figure (dB)",
             title="LNA noise figure at 2.44 GHz (.noise estimate)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, out / "nf_code.png")


def plot_baseband(run, out, run_name):
    fig, axes = new_figure(run_name)
    for corner in CORNERS:
        path = run / "spec" / "trim" / corner / "baseband" / "transimpedance.txt"
        freq, magnitude = read_trace(path)
        if np.any(magnitude <= 0):
            raise PlotError(f"{path}: magnitudes that are not positive")
        try:
            corner_hz = corner_frequency(freq, magnitude)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        axes.loglog(freq, magnitude, color=COLOURS[corner], label=f"{corner}, -3 dB at {corner_hz / 1e6:.2f} MHz")
        axes.plot(corner_hz, magnitude[0] / math.sqrt(2.0), color=COLOURS[corner], marker="o", linestyle="none")
    axes.set(xlim=(1e3, 1e9), xlabel="Frequency (Hz)", ylabel="|Zt| (ohm)", title="TIA transimpedance")
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(fig, out / "baseband.png")


def plot_ota_loop(run, out, run_name):
    fig, (magnitude_axes, phase_axes) = new_figure(run_name, nrows=2, sharex=True)
    for corner in CORNERS:
        folder = run / "spec" / "ota" / corner
        margins = []
        for loop_name, style in (("dm", "-"), ("cm", "--")):
            freq, loop = read_loop(folder, loop_name)
            try:
                margins.append(loopgain.phase_margin(freq, loop)[0])
            except ValueError as error:
                raise PlotError(f"{folder}: {loop_name} loop: {error}") from None
            magnitude_axes.semilogx(freq, 20 * np.log10(np.abs(loop)), color=COLOURS[corner], linestyle=style)
            phase_axes.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), color=COLOURS[corner], linestyle=style)
        magnitude_axes.plot([], [], color=COLOURS[corner],
                            label=f"{corner}: margin {margins[0]:.0f} / {margins[1]:.0f} deg")
    magnitude_axes.plot([], [], color="0.5", label="differential")
    magnitude_axes.plot([], [], color="0.5", linestyle="--", label="common mode")
    magnitude_axes.axhline(0, color="0.3", linewidth=0.8)
    phase_axes.axhline(-180, color="0.3", linewidth=0.8)
    magnitude_axes.set(ylabel="|T| (dB)", title="OTA loop gain T, I+ held on")
    phase_axes.set(xlabel="Frequency (Hz)", ylabel="Phase of T (deg)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(which="both", alpha=0.3)
    phase_axes.legend(*magnitude_axes.get_legend_handles_labels(), fontsize=7, loc="lower left", ncol=2)
    save(fig, out / "ota_loop.png")


def plot_trim_samples(run, yield_folder, out, run_name, limits, gain_name, gain_label):
    low, high = limits["gain_db"]
    sets = [("trim", read_samples(run / "spec" / "trim", gain_name), f"trim samples, {gain_label}", "black", "o")]
    if yield_folder is not None:
        samples = read_samples(yield_folder / "spec" / "model", "model_gain_db")
        sets.append(("model", samples, "model samples", "tab:blue", "D"))

    fig, axes = new_figure(run_name)
    axes.axhspan(low, high, color="0.9", zorder=0)
    axes.axhline(trim.TARGET_DB, color="0.3", linewidth=1)
    rows = []
    untrimmable = []
    for set_name, samples, label, colour, marker in sets:
        rows += yield_rows(set_name, samples, low, high)
        trimmed = [sample for sample in samples if sample.gain_db is not None]
        untrimmable += [sample for sample in samples if sample.gain_db is None]
        inside = sum(in_window(sample, low, high) for sample in samples)
        axes.plot([sample.number for sample in trimmed], [sample.gain_db for sample in trimmed],
                  color=colour, marker=marker, markersize=6, markerfacecolor="none", linestyle="none",
                  label=f"{label}: {inside} of {len(samples)} in window")
    if untrimmable:
        axes.plot([sample.number for sample in untrimmable], [sample.reading_db for sample in untrimmable],
                  color="red", marker="x", markersize=8, linestyle="none",
                  label=f"no code trims it (reading at code {trim.MIDDLE_CODE})")
    axes.set(xlabel="Sample", ylabel="Gain after trim (dB)",
             title=f"Trimmed gain of the mismatch samples at tt, window {low:g} to {high:g} dB")
    axes.xaxis.get_major_locator().set_params(integer=True)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(fig, out / "trim_samples.png")

    header = ["set", "sample", "reading_db", "code", "gain_db", "in_window"]
    print(" ".join(f"{name:>10}" for name in header))
    for row in rows:
        if row[1] == "all":
            print(f"yield of the {row[0]} samples within {low:g} to {high:g} dB: {row[-1]}")
        else:
            print(" ".join(f"{value!s:>10}" for value in row))
    with open(out / "trim_yield.csv", "w", newline="") as handle:
        handle.write(f"# Generated by doc/plots.py from {run_name}; do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {out / 'trim_yield.csv'}")


IQ_FIGURES = ("image_rejection_db", "iq_gain_error_db", "iq_phase_error_deg")


def iq_points(run):
    """I/Q figures of the trim bench at the four corners and over its mismatch samples, in that order."""
    folder = run / "spec" / "trim"
    numbers = [sample.number for sample in read_samples(folder, "gain_db")]
    names = list(CORNERS) + [f"tt_sample_{number}" for number in numbers]
    return names, [read_log(folder / name / "command.log", IQ_FIGURES) for name in names]


def plot_iq(run, out, run_name, limits):
    names, points = iq_points(run)
    fig, all_axes = new_figure(run_name, nrows=3, sharex=True)
    labels = ("Image rejection (dB)", "Gain error (dB)", "Phase error (deg)")
    for axes, figure, label in zip(all_axes, IQ_FIGURES, labels):
        for index, (name, values) in enumerate(zip(names, points)):
            colour = COLOURS.get(name, "0.4")
            axes.plot(index, values[figure], color=colour, marker="o" if name in CORNERS else "D", linestyle="none")
        axes.set_ylabel(label, fontsize=8)
        axes.grid(alpha=0.3)
    all_axes[0].axhline(limits["image_rejection_db"], color="red", linestyle="--", linewidth=1,
                        label=f"limit {limits['image_rejection_db']:g} dB")
    all_axes[0].legend(fontsize=8)
    all_axes[-1].set_xticks(range(len(names)), [name.replace("tt_sample_", "sample ") for name in names],
                            fontsize=7, rotation=30)
    all_axes[0].set_title("I/Q balance at the selected code, corners and samples at tt", fontsize=10)
    save(fig, out / "iq.png")


def layer_style(name, colour):
    # MIM lies under TopMetal1 across its whole area, so it is hatched to stay visible.
    if name == "MIM":
        return {"facecolor": "none", "edgecolor": colour, "hatch": "xxx", "linewidth": 0.5}
    return {"facecolor": colour, "edgecolor": "none", "alpha": 0.45}


def plot_layout(gds, out, run_name):
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise PlotError(f"{lyp}: missing")
    cells = dump_cells([gds / f"{name}.gds" for name in CELLS], read_layers(lyp, list(LAYERS)))
    widths = [cell["box"][2] - cell["box"][0] for cell in cells]
    heights = [cell["box"][3] - cell["box"][1] for cell in cells]
    headroom = max(heights) * 1.15

    # Each panel gets a margin on both sides, so the outline of the widest cell is not cut at the edge.
    pad = 0.03 * max(widths)
    fig, all_axes = new_figure(run_name, ncols=len(cells), gridspec_kw={"width_ratios": [w + 2 * pad for w in widths]})
    for axes, cell, width, height in zip(all_axes, cells, widths, heights):
        left, bottom = cell["box"][:2]
        for name, colour in LAYERS.items():
            axes.add_collection(PolyCollection(cell["shapes"][name], **layer_style(name, colour)))
        axes.add_patch(Rectangle((left, bottom), width, height, fill=False, edgecolor="0.3", linewidth=0.6))
        axes.text(left, bottom + height + 0.02 * headroom, f"{cell['name']}\n{width:.1f} x {height:.1f} um",
                  fontsize=9, va="bottom")
        axes.set_xlim(left - pad, left + width + pad)
        axes.set_ylim(bottom - pad, bottom + headroom)
        axes.set_aspect("equal", anchor="C")
        axes.axis("off")

    # SCALE BAR
    axes = all_axes[1]
    left, bottom = cells[1]["box"][:2]
    bar_y = bottom + heights[1] + 0.3 * headroom
    axes.plot([left, left + 50], [bar_y, bar_y], color="black", linewidth=2)
    axes.text(left, bar_y + 0.02 * headroom, "50 um", fontsize=8, va="bottom")

    handles = [Patch(**layer_style(name, colour), label=name) for name, colour in LAYERS.items()]
    all_axes[0].legend(handles=handles, loc="upper left", ncol=2, fontsize=8, frameon=False)
    save(fig, out / "layout.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder.")
    parser.add_argument("run_folder", type=Path, help="folder that holds spec/BENCH/CORNER")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--yield", dest="yield_folder", type=Path, help="signoff sim folder of model samples")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--model-only", action="store_true",
                        help="take the trim's gain from model_gain_db, for model bench folders in place of trim")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    gain_name, gain_label = ("model_gain_db", "model") if args.model_only else ("gain_db", "transistors")
    try:
        for folder in (args.run_folder, args.yield_folder):
            if folder is not None and not folder.is_dir():
                raise PlotError(f"{folder}: no such folder")
        limits = read_limits()
        args.out.mkdir(parents=True, exist_ok=True)
        plot_s11(args.run_folder, args.out, args.run, limits)
        plot_gain_code(args.run_folder, args.out, args.run, limits, gain_name, gain_label,
                       None if args.model_only else "q_gain_db")
        plot_nf_code(args.run_folder, args.out, args.run, limits)
        plot_baseband(args.run_folder, args.out, args.run)
        plot_ota_loop(args.run_folder, args.out, args.run)
        plot_trim_samples(args.run_folder, args.yield_folder, args.out, args.run, limits, gain_name, gain_label)
        if not args.model_only:
            plot_iq(args.run_folder, args.out, args.run, limits)
        plot_layout(args.gds, args.out, args.run)
    except PlotError as error:
        sys.exit(f"doc/plots.py: {error}")


if __name__ == "__main__":
    main()
