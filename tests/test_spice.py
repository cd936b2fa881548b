import pytest

from rxfe import spice


def test_failures_found():
    log = "Circuit: x\nError: no such vector v(a)\ndoAnalyses: TRAN:  Timestep too small\nok = 1\n"
    assert len(spice.failures(log)) == 2
    assert spice.failures("gain_db = 33.0\nerror_db = 0.1\n") == []


def test_deck_from_bench(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "rxfe.spice").write_text("* top\n")
    bench = tmp_path / "b.sp"
    bench.write_text("title line\n.include circuits/rxfe.spice\n.include probed.spice\n.param code=8\n.param phase=0\n"
                     "X1 a b c\n.end\n")
    text = spice.deck_from_bench(bench, tmp_path, "/h.spice", "/n.spice", {"code": 13})
    lines = text.split("\n")
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert ".param code=13" in lines and ".param code=8" not in lines
    assert f".include {tmp_path.resolve()}/circuits/rxfe.spice" in lines
    assert ".include probed.spice" in lines


def test_missing_parameter_fails(tmp_path):
    bench = tmp_path / "b.sp"
    bench.write_text("title\n.param phase=0\n")
    with pytest.raises(ValueError):
        spice.deck_from_bench(bench, tmp_path, "h", "n", {"code": 3})


def test_replace_once():
    assert spice.replace_once(r"b+", "c", "abba", "b") == "aca"
    with pytest.raises(ValueError):
        spice.replace_once(r"x", "c", "abba", "x")
    with pytest.raises(ValueError):
        spice.replace_once(r"a", "c", "abba", "a")
