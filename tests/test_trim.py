import math

import pytest

from rxfe import trim

# Even 0.5 dB steps: code c moves the gain by 0.5 * (c - 8) dB.
EVEN = {code: 0.5 * (code - 8) for code in trim.CODES}

# The first plan's linear segments, whose ends reach only -2.5 and +2.2 dB at tt
# (design review, "The trim cannot reach 3.5 dB").
SHORT = {code: (2.2 / 7 if code > 8 else 2.5 / 8) * (code - 8) for code in trim.CODES}


def test_middle_code_on_target():
    assert trim.select_code(33.0, EVEN) == (8, 33.0)


def test_low_reading_picks_higher_code():
    code, predicted = trim.select_code(32.1, EVEN)
    assert code == 10
    assert predicted == pytest.approx(33.1)


def test_high_reading_picks_lower_code():
    code, predicted = trim.select_code(33.9, EVEN)
    assert code == 6
    assert predicted == pytest.approx(32.9)


def test_straddling_readings_both_orders():
    # 0.2 dB below and above a step's midpoint: the nearer side wins either way
    assert trim.select_code(32.55, EVEN)[0] == 9
    assert trim.select_code(32.70, EVEN)[0] == 9
    assert trim.select_code(32.80, EVEN)[0] == 8
    assert trim.select_code(33.20, EVEN)[0] == 8
    assert trim.select_code(33.30, EVEN)[0] == 7


def test_far_reading_that_no_code_reaches_fails():
    with pytest.raises(trim.TrimError, match="more than 0.5 dB"):
        trim.select_code(29.6, SHORT)


def test_reading_beyond_full_reach_fails():
    with pytest.raises(trim.TrimError):
        trim.select_code(37.6, EVEN)


@pytest.mark.parametrize("reading", [None, "", "33,0", "thirty", float("nan"), float("inf")])
def test_garbled_or_missing_reading_fails(reading):
    with pytest.raises(trim.TrimError):
        trim.select_code(reading, EVEN)


def test_table_needs_every_code():
    partial = dict(EVEN)
    del partial[3]
    with pytest.raises(trim.TrimError):
        trim.select_code(33.0, partial)


def test_table_from_gains():
    gains = {code: 30.0 + 0.4 * code for code in trim.CODES}
    offsets = trim.table_from_gains(gains)
    assert offsets[8] == 0.0
    assert offsets[0] == pytest.approx(-3.2)
    assert offsets[15] == pytest.approx(2.8)
    assert trim.largest_step_db(offsets) == pytest.approx(0.4)


def test_midpoint_table_halves_the_spread():
    steep = {code: 0.6 * (code - 8) for code in trim.CODES}
    offsets = trim.midpoint_table([EVEN, steep])
    assert offsets[0] == pytest.approx(-4.4)
    assert offsets[15] == pytest.approx(3.85)
    assert trim.table_spread([EVEN, steep], offsets) == pytest.approx(0.4)
    # the order of the corners does not matter
    assert trim.midpoint_table([steep, EVEN]) == offsets


def test_midpoint_table_needs_two_whole_tables():
    with pytest.raises(trim.TrimError):
        trim.midpoint_table([EVEN])
    partial = dict(EVEN)
    del partial[15]
    with pytest.raises(trim.TrimError):
        trim.midpoint_table([EVEN, partial])


def test_read_table(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# made by a test\ncode,offset_db\n" + "".join(f"{c},{EVEN[c]}\n" for c in trim.CODES))
    assert trim.read_table(path) == EVEN
    path.write_text("code,offset_db\n" + "".join(f"{c},x\n" for c in trim.CODES))
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


def test_committed_table_reaches_both_ends():
    offsets = trim.read_table("trim/table.csv")
    assert offsets[0] <= -3.5
    assert offsets[15] >= 3.5
    assert trim.largest_step_db(offsets) <= 0.8
    assert all(math.isfinite(v) for v in offsets.values())
