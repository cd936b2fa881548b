import re
from pathlib import Path

import pytest

from rxfe.probe import metered_lna, probed_lna, spice_number, with_ls_parameter, with_probed_lna, write_probed

NETLIST = """* cells
.subckt other A B
XM2 A B A A sg13_lv_pmos w=1u l=0.13u
.ends other
.subckt lna IN SRC OUT VB1 VB2 VDD VSS
XM1 MID GATE SRC VSS sg13_lv_nmos w=400u l=0.13u ng=100
XM3 DRAIN CASC MID VSS sg13_lv_nmos w=160u l=0.13u ng=40
XM2 SRC SENSE VDD VDD sg13_lv_pmos w=140u l=0.13u ng=35
XRd VDD DRAIN VSS rppd w=16u l=7.1u b=0
XCf DRAIN SENSE cap_cmim w=37u l=37u m=1
.ends lna
"""


def test_gate_moves_behind_the_probe():
    body, gate = probed_lna(NETLIST)
    assert gate == "sense"
    assert "XM2 SRC probe_gate VDD VDD sg13_lv_pmos w=140u l=0.13u ng=35" in body
    assert "Vloop probe_gate SENSE dc 0 ac {loop_vac}" in body
    assert "Iloop 0 SENSE dc 0 ac {loop_iac}" in body
    assert body.startswith(".subckt lna_probed IN SRC OUT VB1 VB2 VDD VSS")
    assert body.rstrip().endswith(".ends lna_probed")
    assert "XCf DRAIN SENSE" in body
    assert "other" not in body


def test_missing_device_or_cell_fails():
    with pytest.raises(ValueError):
        probed_lna(NETLIST, role="m7")
    with pytest.raises(ValueError):
        probed_lna(NETLIST.replace(".subckt lna ", ".subckt lnb "))


def test_top_level_instance():
    top = "Xlg RFIN in rxfe_inductor l=7.5n\nXlna in src rf vb1 vb2 VDD VSS lna\n"
    assert "Xlna in src rf vb1 vb2 VDD VSS lna_probed" in with_probed_lna(top)
    with pytest.raises(ValueError):
        with_probed_lna("Xlg RFIN in rxfe_inductor l=7.5n\n")


def test_grounded_gate():
    body, gate = probed_lna(NETLIST, grounded=True)
    assert "XM2 SRC probe_gate VDD VDD" in body
    assert "Rloop probe_gate SENSE 1e9 noisy=0" in body
    assert "Cloop probe_gate VDD 1e-6" in body
    assert "XM2_dummy VSS SENSE VDD VDD sg13_lv_pmos w=140u l=0.13u ng=35" in body
    assert "Vloop" not in body


def test_write_probed(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "rxfe.spice").write_text("Xlna in src rf vb1 vb2 VDD VSS lna\n")
    assert write_probed(tmp_path, tmp_path / "cells.spice", tmp_path / "rxfe.spice") == "sense"
    assert "Vloop probe_gate SENSE" in (tmp_path / "lna_probed.spice").read_text()
    assert "lna_probed" in (tmp_path / "rxfe_probed.spice").read_text()


def test_meters_in_series_with_each_drain():
    body = metered_lna(NETLIST)
    assert body.startswith(".subckt lna_metered IN SRC OUT VB1 VB2 VDD VSS")
    assert body.rstrip().endswith(".ends lna_metered")
    assert "XM1 Vmeter_m1_node GATE SRC VSS" in body and "Vmeter_m1 MID Vmeter_m1_node 0" in body
    assert "XM3 Vmeter_cascode_node CASC MID VSS" in body and "Vmeter_cascode DRAIN Vmeter_cascode_node 0" in body
    assert "XM2 Vmeter_m2_node Vmeter_gate_node VDD VDD" in body
    assert "Vmeter_m2 SRC Vmeter_m2_node 0" in body and "Vmeter_gate SENSE Vmeter_gate_node 0" in body
    assert "Cloop" not in body


def test_meters_with_the_gate_grounded():
    body = metered_lna(NETLIST, grounded=True)
    assert "XM2 Vmeter_m2_node grounded_gate VDD VDD" in body
    assert "Rloop grounded_gate SENSE 1e9 noisy=0" in body
    assert "Cloop grounded_gate VDD 1e-6" in body
    assert "XM2_dummy VSS SENSE VDD VDD sg13_lv_pmos w=140u l=0.13u ng=35" in body
    assert "Vmeter_gate" not in body


def test_meters_need_every_device():
    with pytest.raises(ValueError):
        metered_lna(NETLIST.replace("XM3 DRAIN CASC", "XM3 DRAIN OTHER"))


def test_ls_parameter():
    top = "Xlg RFIN in rxfe_inductor l=8.2n   ; input\nXls src VSS rxfe_inductor l=0.3n   ; degeneration\n"
    text, ls = with_ls_parameter(top)
    assert ls == pytest.approx(0.3e-9)
    assert "Xls src VSS rxfe_inductor l={ls_search}   ; degeneration" in text
    assert "l=8.2n" in text
    with pytest.raises(ValueError):
        with_ls_parameter("Xlg RFIN in rxfe_inductor l=8.2n\n")


@pytest.mark.parametrize("text, value", [("0.3n", 0.3e-9), ("12k", 12e3), ("2.5MEG", 2.5e6), ("1e-9", 1e-9), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        spice_number("0.3nH x")


def test_meters_follow_the_nets_of_a_device_drawn_the_other_way_round():
    flipped = NETLIST.replace("XM1 MID GATE SRC VSS", "X7 SRC gate mid VSS")
    body = metered_lna(flipped)
    assert "X7 SRC gate Vmeter_m1_node VSS" in body and "Vmeter_m1 mid Vmeter_m1_node 0" in body


def test_the_receivers_own_top_level():
    top = (Path(__file__).parent.parent / "circuits" / "rxfe.spice").read_text()
    probed = with_probed_lna(top)
    assert len(re.findall(r"(?im)^xlna\s.*\slna_probed\s*$", probed)) == 1
    assert "Xquad rf LO0 LO90 LO180 LO270" in probed
    text, ls = with_ls_parameter(probed)
    assert ls == pytest.approx(0.3e-9)
    assert "{ls_search}" in text
