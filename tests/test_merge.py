import pytest

from rxfe import merge

EXTRACTED = """* ota, extracted by Magic
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.4u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.8u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=5u l=0.4u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=5u l=0.4u pre_layout=0
Cw0 A VSS 1.5e-15
.ends
.subckt other A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.4u pre_layout=0
.ends
"""


def devices(text):
    return {line.split()[0] + "@" + str(index): line for index, line in enumerate(text.splitlines())
            if "sg13_lv_" in line}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_in_either_order_join_with_their_areas_on_their_nets():
    lines = [line for line in merge.merge(EXTRACTED).splitlines() if line.startswith("X0 A G B")]
    joined = parameters(lines[0])
    assert joined["ng"] == "2"
    assert merge.value(joined["w"]) == pytest.approx(10e-6)
    assert merge.value(joined["ad"]) == pytest.approx(1.9e-12)
    assert merge.value(joined["as"]) == pytest.approx(1.0e-12)
    assert merge.value(joined["pd"]) == pytest.approx(10.76e-6)


def test_other_length_other_cell_and_wires_stay_apart():
    text = merge.merge(EXTRACTED)
    assert len(devices(text)) == 3
    assert "X2 A G B VSS sg13_lv_nmos" in text
    assert "Cw0 A VSS 1.5e-15" in text
    assert text.count(".subckt") == 2


def test_dummies_with_every_terminal_on_one_net_are_left_out():
    text = merge.merge(EXTRACTED)
    assert "* X3: every terminal on VSS, left out" in text
    assert "* X4: every terminal on VSS, left out" in text
    assert not any(line.startswith(("X3 ", "X4 ")) for line in text.splitlines())


def test_dummy_with_its_gate_on_the_rail_and_its_ends_on_a_net_is_kept():
    text = EXTRACTED.replace("X3 VSS VSS VSS VSS", "X3 A VSS VSS VSS").replace("X4 VSS VSS VSS VSS", "X4 VSS VSS A VSS")
    line = next(line for line in merge.merge(text).splitlines() if line.startswith("X3 A VSS VSS"))
    joined = parameters(line)
    assert joined["ng"] == "2"
    assert merge.value(joined["ad"]) == pytest.approx(0.6e-12)
    assert merge.value(joined["as"]) == pytest.approx(0.6e-12)


def test_device_without_junctions_fails():
    text = ".subckt lna A B\nXM1 A G B VSS sg13_lv_nmos w=400u l=0.13u ng=100\n.ends\n"
    with pytest.raises(ValueError, match="no ad"):
        merge.merge(text)


@pytest.mark.parametrize("bad", ["ad=0.95q", "ad", "ng=2"])
def test_garbled_finger_fails(bad):
    text = EXTRACTED.replace("ad=0.95p", bad, 1) if bad != "ng=2" else EXTRACTED.replace("pre_layout=0", "ng=2", 1)
    with pytest.raises(ValueError):
        merge.merge(text)


def test_missing_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        merge.main(source, tmp_path / "out.spice")
