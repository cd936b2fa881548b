import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rxfe.logs import ReadingError, read_figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "ota_decks"

# tanh(x)/x = 0.891 at the 1 dB edge
EDGE_X = 0.613277


def control_section(bench):
    """The bench's own .control block, which holds its measures."""
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", (ROOT / "benches" / bench).read_text())
    if not found:
        raise ValueError(f"no .control block in {bench}")
    return found.group(0)


def run_with_bench_measures(tmp_path, case, bench, params):
    """The case circuit with some .param values replaced, run under the bench's measures; returns the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    circuit = (CASES / case).read_text()
    for name, value in params.items():
        circuit, count = re.subn(rf"(?<=[ \t]){name}=\S+", f"{name}={value}", circuit, count=1)
        assert count == 1, f"no parameter {name} in {case}"
    (tmp_path / "case.sp").write_text(f"{circuit}\n{control_section(bench)}\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


# COMPRESSION EDGES OF OTA_DRIVE
# Each side's edge is where tanh(x)/x falls to 0.891; OUTP carries half the input current and OUTN 0.8 of it.
@pytest.mark.parametrize("positive, negative", [(100e-6, 60e-6), (60e-6, 100e-6)])
def test_drive_known_answer_in_both_orders(tmp_path, positive, negative):
    text = run_with_bench_measures(tmp_path, "drive_known.cir", "ota_drive.sp",
                                   {"knee_positive": f"{positive:g}", "knee_negative": f"{negative:g}"})
    figures = read_figures(text, ["outp_source_ua", "outn_sink_ua", "outn_source_ua", "outp_sink_ua", "drive_ua"])
    assert figures["outp_source_ua"] == pytest.approx(0.5 * EDGE_X * positive * 1e6, rel=0.02)
    assert figures["outn_sink_ua"] == pytest.approx(0.8 * EDGE_X * positive * 1e6, rel=0.02)
    assert figures["outn_source_ua"] == pytest.approx(0.8 * EDGE_X * negative * 1e6, rel=0.02)
    assert figures["outp_sink_ua"] == pytest.approx(0.5 * EDGE_X * negative * 1e6, rel=0.02)
    assert figures["drive_ua"] == pytest.approx(0.5 * EDGE_X * min(positive, negative) * 1e6, rel=0.02)


def test_drive_picks_the_weaker_output(tmp_path):
    text = run_with_bench_measures(tmp_path, "drive_known.cir", "ota_drive.sp", {"share_p": "0.9", "share_n": "0.3"})
    drive = read_figures(text, ["drive_ua"])["drive_ua"]
    assert drive == pytest.approx(0.3 * EDGE_X * 60, rel=0.02)


def test_drive_without_compression_gives_no_figure(tmp_path):
    text = run_with_bench_measures(tmp_path, "drive_known.cir", "ota_drive.sp",
                                   {"knee_positive": "10", "knee_negative": "10"})
    with pytest.raises(ReadingError):
        read_figures(text, ["drive_ua"])


# WORST OF THREE IN OTA_STARTUP
# Levels over VDD/2 = 0.6 V: the one farthest from 1 is printed with its sign.
@pytest.mark.parametrize("levels, expected", [
    ((0.57, 0.61, 0.60), 0.95),
    ((0.61, 0.57, 0.60), 0.95),
    ((0.60, 0.61, 0.66), 1.10),
    ((0.60, 0.66, 0.57), 1.10),
    ((0.63, 0.60, 0.54), 0.90),
])
def test_startup_farthest_ratio_wherever_it_stands(tmp_path, levels, expected):
    op, fast, slow = levels
    text = run_with_bench_measures(tmp_path, "startup_known.cir", "ota_startup.sp",
                                   {"level_op": op, "level_fast": fast, "level_slow": slow})
    assert read_figures(text, ["ratio"])["ratio"] == pytest.approx(expected, abs=1e-4)


def test_startup_dead_outputs_read_zero(tmp_path):
    text = run_with_bench_measures(tmp_path, "startup_known.cir", "ota_startup.sp",
                                   {"level_op": 0.6, "level_fast": 0.0, "level_slow": 0.6})
    assert read_figures(text, ["ratio"])["ratio"] == pytest.approx(0.0, abs=1e-4)


def test_bench_without_measures_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("no measures\n.end\n")
    with pytest.raises(ValueError):
        control_section(tmp_path / "empty.sp")
