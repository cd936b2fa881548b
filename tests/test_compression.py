import pytest

from rxfe.compression import first_to_compress, input_p1db, stage_drops_db


def test_known_answer():
    assert input_p1db([-50, -30, -24, -18], [33.0, 32.8, 31.6, 29.0]) == pytest.approx(-26.0)


def test_order_of_the_levels_does_not_matter():
    assert input_p1db([-18, -24, -50, -30], [29.0, 31.6, 33.0, 32.8]) == pytest.approx(-26.0)


def test_expansion_before_compression():
    assert input_p1db([-50, -30, -24, -18], [33.0, 33.3, 32.5, 31.0]) == pytest.approx(-22.0)


def test_no_compression_in_range_fails():
    with pytest.raises(ValueError, match="does not fall"):
        input_p1db([-50, -30, -24], [33.0, 32.9, 32.5])


@pytest.mark.parametrize("levels, gains", [([-50], [33.0]), ([-50, -30], [33.0, float("nan")]), ([-30, -30], [33, 31])])
def test_bad_inputs_fail(levels, gains):
    with pytest.raises(ValueError):
        input_p1db(levels, gains)


# STAGES

SMALL = {"rf_transfer_s": 0.04, "baseband_per_rf_ohm": 1300.0}


def test_stage_drops_known_answer():
    drops = stage_drops_db(SMALL, {"rf_transfer_s": 0.02, "baseband_per_rf_ohm": 1300.0 * 10 ** (-0.5 / 20)})
    assert drops["lna"] == pytest.approx(-6.0206, abs=1e-4)
    assert drops["tia"] == pytest.approx(-0.5, abs=1e-9)


def test_first_stage_in_either_order():
    lna_first = [{"lna": 0.0, "tia": 0.0}, {"lna": -0.2, "tia": -0.1}, {"lna": -0.9, "tia": -0.3}]
    tia_first = [{"lna": 0.0, "tia": 0.0}, {"lna": -0.1, "tia": -0.2}, {"lna": -0.3, "tia": -0.9}]
    assert first_to_compress([-50, -30, -20], lna_first) == ("lna", -20)
    assert first_to_compress([-50, -30, -20], tia_first) == ("tia", -20)
    assert first_to_compress([-20, -50, -30], lna_first[::-1]) == ("lna", -20)


def test_first_level_that_loses_one_db():
    drops = [{"lna": 0.0, "tia": 0.0}, {"lna": -0.2, "tia": -0.9}, {"lna": -2.0, "tia": -0.9}]
    assert first_to_compress([-50, -25, -20], drops) == ("tia", -25)


def test_no_compression_or_bad_input_fails():
    with pytest.raises(ValueError, match="do not lose"):
        first_to_compress([-50, -30], [{"lna": 0.0, "tia": 0.0}, {"lna": -0.4, "tia": -0.4}])
    with pytest.raises(ValueError):
        first_to_compress([-50, -30], [{"lna": 0.0, "tia": 0.0}, {"lna": float("nan"), "tia": -2.0}])
    with pytest.raises(KeyError):
        stage_drops_db(SMALL, {"rf_transfer_s": 0.02})
    with pytest.raises(ValueError):
        stage_drops_db(SMALL, {"rf_transfer_s": -0.02, "baseband_per_rf_ohm": 1300.0})
