import pytest

from rxfe.logs import ReadingError, read_figures


def test_reads_last_value():
    text = "bb_0 = 1.5e-02\nnoise\n  bb_1   =  -2.0e-3 at= 1e-7\nbb_0 = 1.6e-02\n"
    assert read_figures(text, ["bb_0", "bb_1"]) == {"bb_0": 1.6e-2, "bb_1": -2.0e-3}


def test_missing_figure_fails():
    with pytest.raises(ReadingError, match="no figure"):
        read_figures("bb_0 = 1\n", ["bb_0", "bb_1"])


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "failed"])
def test_garbled_figure_fails(value):
    with pytest.raises(ReadingError):
        read_figures(f"bb_0 = {value}\n", ["bb_0"])
