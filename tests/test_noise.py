import os
import re
import shutil
import subprocess

import pytest

from rxfe import noise
from rxfe.logs import read_figures

CASE = os.path.join(os.path.dirname(__file__), "cases", "pad3db.sp")


def test_pad_formula_known_answers():
    assert noise.pad_noise_figure_db(3.0103, 85.0) == pytest.approx(3.49, abs=0.005)
    assert noise.pad_noise_figure_db(3.0103, -40.0) == pytest.approx(2.56, abs=0.005)


def test_noise_figure_of_a_noiseless_stage_is_zero():
    density = (4 * noise.BOLTZMANN * noise.T0 * 50.0) ** 0.5
    assert noise.noise_figure_db(0.0, 50.0) == pytest.approx(0.0, abs=1e-12)
    assert noise.noise_figure_db(density, 50.0) == pytest.approx(3.0103, abs=1e-3)
    assert noise.noise_figure_db(density, 100.0) == pytest.approx(1.7609, abs=1e-3)


@pytest.mark.parametrize("bad", [(-1e-9, 50.0), (1e-9, 0.0), (float("nan"), 50.0)])
def test_bad_inputs_fail(bad):
    with pytest.raises(ValueError):
        noise.noise_factor(*bad)


@pytest.mark.parametrize("temp_c, expected_db", [(85.0, 3.49), (-40.0, 2.56)])
def test_pad_through_ngspice(tmp_path, temp_c, expected_db):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = open(CASE).read().replace(".param temp_c=85", f".param temp_c={temp_c}")
    (tmp_path / "pad.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    density = read_figures(run.stdout, ["input_noise_density"])["input_noise_density"]
    assert noise.noise_figure_db(density, 50.0) == pytest.approx(expected_db, abs=0.01)


def test_device_totals_leave_out_parts():
    contributions = {
        "n.x1.xm1.nsg13_lv_nmos": 3.0,
        "n.x1.xm1.nsg13_lv_nmos_idid": 2.0,
        "n.x1.xr1.nr1": 4.0,
        "n.x1.xr1.nr1_body thermal noise": 4.0,
        "r.x2.r1": 1.0,
        "r.x2.r1_thermal": 1.0,
    }
    assert noise.device_totals(contributions) == {"n.x1.xm1.nsg13_lv_nmos": 3.0, "n.x1.xr1.nr1": 4.0, "r.x2.r1": 1.0}


def test_share_outside_in_both_orders():
    contributions = {"n.xdut.xlna.xm1": 3.0, "n.xdut.xota.xm1": 4.0}
    assert noise.share_outside(contributions, 5.0, [".xota."]) == pytest.approx(9 / 25)
    assert noise.share_outside(contributions, 5.0, [".xlna."]) == pytest.approx(16 / 25)
