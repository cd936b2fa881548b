import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from rxfe import loopgain

CASE = os.path.join(os.path.dirname(__file__), "cases", "loop_two_pole.sp")


def integrator_with_pole(freq, unity, pole):
    s = 2j * math.pi * np.asarray(freq)
    return (2 * math.pi * unity) / (s * (1 + s / (2 * math.pi * pole)))


def test_phase_margin_known_answer():
    # K/(s(1 + s/K)) crosses at 0.786 K with 90 - atan(0.786) = 51.83 degrees
    freq = np.logspace(3, 9, 601)
    margin, at = loopgain.phase_margin(freq, integrator_with_pole(freq, 1e6, 1e6))
    assert margin == pytest.approx(51.83, abs=0.1)
    assert at == pytest.approx(0.786e6, rel=0.01)


def test_worst_of_two_crossings_in_both_orders():
    # |T| falls through 1 at 100 Hz and rises through it again at 10 kHz; the phase steps at 1 kHz
    freq = np.logspace(0, 6, 601)
    magnitude = np.where((freq > 100) & (freq < 1e4), 0.5, 2.0)
    early = np.where(freq < 1e3, -60.0, -150.0)
    for phase in (early, -210.0 - early):
        loop = magnitude * np.exp(1j * np.radians(phase))
        margins = sorted(m for _, m in loopgain.unity_crossings(freq, loop))
        assert margins == pytest.approx([30.0, 120.0], abs=0.5)
        assert loopgain.phase_margin(freq, loop)[0] == pytest.approx(30.0, abs=0.5)


def test_no_crossing_fails():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(ValueError):
        loopgain.phase_margin(freq, 0.5 * np.ones_like(freq))


def test_modulus_margin():
    assert loopgain.modulus_margin(np.array([0.5, -0.7 + 0j, 2.0])) == pytest.approx(0.3)


def test_double_injection_unilateral_algebra():
    # Norton driver G*v(y) with admittance yo, driven admittance yi: T = -G/(yo + yi)
    for yo, yi, g in [(1.0, 1.0, -2.0), (2.0, 0.5, -5.0)]:
        tv = (yi - g) / yo
        ti = (yo - g) / yi
        assert loopgain.double_injection(tv, ti) == pytest.approx(-g / (yo + yi))


def test_read_wrdata_rejects_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1 2 3\n2 x 4\n")
    with pytest.raises(ValueError):
        loopgain.read_wrdata(path, 1)
    path.write_text("1 2 3 1 2 3\n2 3 4 2 3 4\n")
    with pytest.raises(ValueError):
        loopgain.read_wrdata(path, 1)


def test_probe_through_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASE, tmp_path / "loop.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    freq, (vx, vy) = loopgain.read_wrdata(tmp_path / "run1.txt", 2)
    _, (ivt,) = loopgain.read_wrdata(tmp_path / "run2.txt", 1)
    loop = loopgain.tian(vx, vy, ivt)

    s = 2j * math.pi * freq
    yo = 1 / 10e3 + s * 1e-12
    yi = 1 / 20e3 + 1 / (1e3 + 1 / (s * 10e-12))
    expected = 10e-3 / (1 + s * 1e3 * 10e-12) / (yo + yi)
    assert np.allclose(loop, expected, rtol=1e-4)
    assert loop[0].real > 0
