#==============================================================================
# test_antenna.py    Antenna areas of the macro's pins
#==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import antenna  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "antenna"


def test_gate_area_adds_over_levels():
    gate, _ = antenna.antenna_areas(CASES / "good", "top", ["a", "b"])
    assert gate["a"] == pytest.approx(2 * 0.5 + 4 * 0.15 + 1 * 1)
    assert gate["b"] == 0.0


def test_drain_and_source_areas_count_on_their_nets():
    _, diffusion = antenna.antenna_areas(CASES / "good", "top", ["a", "b"])
    assert diffusion["b"] == pytest.approx(1.2 + 0.25)
    assert diffusion["a"] == 0.0


def test_unknown_block_fails():
    with pytest.raises(ValueError, match="missing_block"):
        antenna.antenna_areas(CASES / "unknown", "top", ["a"])


def test_the_channel_pins():
    root = pathlib.Path(__file__).resolve().parent.parent
    gate, diffusion = antenna.antenna_areas(root / "spice", "capnull", ["vin", "en", "vout", "ready"])
    assert gate["vin"] > 10 * gate["en"] > 0
    assert diffusion["vout"] > 0 and diffusion["ready"] > 0
