import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# LOGS AND TRACES

def test_missing_log_fails():
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_log(CASES / "no_such.log", ["gain_db"])


def test_garbled_figure_fails():
    with pytest.raises(plots.PlotError, match="model_gain_db"):
        plots.read_sample(CASES / "garbled_gain.log", 1, "model_gain_db")


def test_fractional_code_fails():
    with pytest.raises(plots.PlotError, match="not one of 0 to 15"):
        plots.read_sample(CASES / "fractional_code.log", 1, "gain_db")


def test_transistor_sample_reads():
    assert plots.read_sample(CASES / "no_window.log", 4, "gain_db") == plots.Sample(4, 32.9, 8, 33.1)


def test_missing_gain_without_window_fails():
    with pytest.raises(plots.PlotError, match="in_window"):
        plots.read_sample(CASES / "no_window.log", 4, "model_gain_db")


def test_trace_reads():
    freq, s11 = plots.read_trace(CASES / "run" / "spec" / "lna" / "tt" / "s11.txt")
    assert list(freq) == [2.0e9, 2.4e9, 2.5e9, 2.8e9]
    assert s11[2] == -22.0


@pytest.mark.parametrize("name", ["no_such.txt", "three_columns.txt", "not_finite.txt", "falling_frequency.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_trace(CASES / name)


def test_missing_loop_fails():
    with pytest.raises(plots.PlotError, match="dm_voltage.txt: missing"):
        plots.read_loop(CASES, "dm")


def test_missing_corner_fails(tmp_path):
    limits = {"s11_db": -7.0}
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.plot_s11(CASES / "run", tmp_path, "test", limits)


# SAMPLES AND YIELD

def test_yield_of_known_samples():
    samples = plots.read_samples(CASES / "yield" / "spec" / "model", "model_gain_db")
    rows = plots.yield_rows("yield", samples, 32.0, 34.0)
    assert [row[4] for row in rows[:4]] == ["33.200", "31.800", "34.000", "32.500"]
    assert [row[5] for row in rows[:4]] == [1, 0, 1, 1]
    assert rows[4] == ["yield", "all", "", "", "", "0.750"]


def test_untrimmable_sample_counts_out():
    samples = plots.read_samples(CASES / "untrimmable", "model_gain_db")
    assert samples[1] == plots.Sample(2, 29.1, None, None)
    rows = plots.yield_rows("yield", samples, 32.0, 34.0)
    assert rows[1][3:] == ["", "", 0]
    assert rows[2][-1] == "0.500"


def test_gap_in_samples_fails():
    with pytest.raises(plots.PlotError, match="not 1 to 2"):
        plots.read_samples(CASES / "gap", "model_gain_db")


def test_no_samples_fails():
    with pytest.raises(plots.PlotError, match="no tt_sample"):
        plots.read_samples(CASES / "run", "model_gain_db")


# CORNER FREQUENCY AND LAYERS

def test_corner_of_one_pole():
    freq = np.logspace(3, 9, 241)
    magnitude = 2000.0 / np.sqrt(1.0 + (freq / 5e6) ** 2)
    assert plots.corner_frequency(freq, magnitude) == pytest.approx(5e6, rel=2e-3)


def test_flat_response_fails():
    with pytest.raises(plots.PlotError, match="never falls"):
        plots.corner_frequency(np.logspace(3, 9, 7), np.full(7, 2000.0))


def test_rising_response_fails():
    freq = np.logspace(3, 9, 241)
    with pytest.raises(plots.PlotError):
        plots.corner_frequency(freq, 2000.0 * np.sqrt(1.0 + (freq / 5e6) ** 2))


def test_layers_from_properties():
    assert plots.read_layers(CASES / "layers.lyp", ["Metal1", "Metal2"]) == {"Metal1": (8, 0), "Metal2": (10, 0)}
    with pytest.raises(plots.PlotError, match="MIM"):
        plots.read_layers(CASES / "layers.lyp", ["Metal1", "MIM"])


def test_limits_from_specification():
    limits = plots.read_limits()
    assert limits["gain_db"] == (32, 34)
    assert limits["s11_db"] == -7
    assert math.isclose(limits["nf_db"], 4.5)


def test_missing_run_folder_exits():
    with pytest.raises(SystemExit) as error:
        plots.main([str(CASES / "no_such_run"), "--run", "test"])
    assert "no such folder" in str(error.value.code)


# I/Q BALANCE

def test_iq_points_corners_then_samples():
    names, points = plots.iq_points(CASES / "iq")
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "tt_sample_1", "tt_sample_2"]
    assert [point["image_rejection_db"] for point in points] == [61.5, 62.5, 63.5, 64.5, 65.5, 66.5]
    assert points[2]["iq_gain_error_db"] == 0.003
    assert points[5]["iq_phase_error_deg"] == -0.06


def test_iq_point_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "trim"
    for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "tt_sample_1"):
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text("code = 8\ngain_db = 33\nreading_db = 33\n"
                                                   "image_rejection_db = 60\niq_gain_error_db = 0.01\n")
    with pytest.raises(plots.PlotError, match="iq_phase_error_deg"):
        plots.iq_points(tmp_path)


def test_image_rejection_limit_from_the_project_rows():
    assert plots.read_limits()["image_rejection_db"] == 30
