import pytest

from rxfe import startup
from rxfe.logs import ReadingError


def run_log(**changes):
    values = {f"op_{q}": 0.5 for q in startup.QUANTITIES}
    values.update({f"{r}_{q}": 0.5 for r in startup.RAMPS for q in startup.QUANTITIES})
    values.update(changes)
    return "".join(f"{name} = {value} from= 1e-6 to= 2e-6\n" for name, value in values.items())


def test_all_started():
    assert startup.farthest_from_one(startup.ratios(run_log())) == pytest.approx(1.0)


def test_farthest_below_and_above_in_either_place():
    low_first = startup.ratios(run_log(fast_core_a=0.01, slow_output_cm_q=0.6))
    high_first = startup.ratios(run_log(fast_core_a=0.6, slow_output_cm_q=0.01))
    assert startup.farthest_from_one(low_first) == pytest.approx(0.02)
    assert startup.farthest_from_one(high_first) == pytest.approx(0.02)
    assert startup.farthest_from_one(startup.ratios(run_log(slow_core_b=0.54, fast_core_b=0.47))) == pytest.approx(1.08)


def test_dead_operating_point_fails():
    with pytest.raises(ValueError, match="did not start"):
        startup.ratios(run_log(op_core_b=0.0))


def test_missing_ramp_fails():
    text = "".join(line + "\n" for line in run_log().splitlines() if not line.startswith("slow_core_a"))
    with pytest.raises(ReadingError):
        startup.ratios(text)


def test_each_channel_is_watched():
    ratios = startup.ratios(run_log(fast_output_cm_i=0.3))
    assert ratios["fast_output_cm_i"] == pytest.approx(0.6)
    assert ratios["fast_output_cm_q"] == pytest.approx(1.0)
    assert startup.farthest_from_one(startup.ratios(run_log(slow_output_cm_q=0.0))) == pytest.approx(0.0)


def test_missing_channel_fails():
    text = "".join(line + "\n" for line in run_log().splitlines() if not line.startswith("op_output_cm_q"))
    with pytest.raises(ReadingError):
        startup.ratios(text)
