#==============================================================================
# test_macro_loop.py    Loop break of the drawn macro's netlist
#==============================================================================
import pathlib

import pytest

import macro_loop
from macro_loop import BenchError

CASES = pathlib.Path(__file__).parent / "cases" / "macro_loop"


def split(case):
    return macro_loop.split_gates((CASES / case).read_text())


def test_gates_on_fb_move_to_their_port():
    text, moved = split("extracted.spice")
    assert moved == 3
    lines = text.splitlines()
    assert lines[1].split()[-2:] == ["fb", "fbgate"]
    assert lines[2].split()[2] == "fbgate"
    assert lines[3].split()[2] == "vin"
    assert lines[4].split()[2] == "fbgate" and lines[4].split()[1] == "xcore_x1_tail"


def test_other_terminals_and_elements_stay_on_fb():
    text, _ = split("extracted.spice")
    lines = text.splitlines()
    assert lines[5].split()[:3] == ["X3", "vout", "fb"]
    assert lines[6].split()[1] == "fb"
    assert lines[7].split()[1:5] == ["fb", "fbgate", "fb", "vss"]
    assert "C0 fb vss 4.2f" in lines


def test_other_cells_are_left_alone():
    text, _ = split("extracted.spice")
    assert "X0 a fb a a sky130_fd_pr__pfet_01v8 w=1 l=1" in text.splitlines()


def test_no_gate_on_fb_fails():
    with pytest.raises(BenchError, match="no MOS gate"):
        split("no_gate.spice")


def test_missing_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        macro_loop.split_gates((CASES / "extracted.spice").read_text(), cell="capnull_missing")


def test_cut_netlist_fails():
    with pytest.raises(BenchError, match="no .ends"):
        split("no_ends.spice")


def test_existing_port_fails():
    text, _ = split("extracted.spice")
    with pytest.raises(BenchError, match="already has a port"):
        macro_loop.split_gates(text)
