#==============================================================================
# test_dip_figure.py    Edge finder and record reader of the dip figure
#==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "datasheet"))

import dip_figure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


# Edges
def test_falling_edge_interpolates_the_crossing():
    time = np.linspace(0, 1e-6, 101)
    values = np.clip(1.9 - (time - 0.4e-6) * 6e6, 1.3, 1.9)
    assert dip_figure.crossing(time, values, 1.85, 0.0, rising=False) == pytest.approx(0.40833e-6, rel=1e-4)


def test_rising_edge_after_the_start_only():
    time = np.linspace(0, 4e-6, 401)
    values = np.where((time > 1e-6) & (time < 2e-6), 1.8, 0.0)
    values = np.where(time > 3e-6, 1.8, values)
    assert dip_figure.crossing(time, values, 0.9, 2.5e-6, rising=True) == pytest.approx(3.005e-6, abs=6e-9)


def test_no_edge_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(dip_figure.DipError):
        dip_figure.crossing(time, np.full(11, 1.8), 0.9, 0.0, rising=False)


# Records
def test_trace_columns_in_order(tmp_path):
    path = tmp_path / "dip_trace.dat"
    rows = [f"{t:g} 1.8 {t:g} 0.3 {t:g} 1.7" for t in (0.0, 1e-9)]
    path.write_text("\n".join(rows) + "\n")
    time, supply, vout, ready = dip_figure.read_trace(path)
    assert list(supply) == [1.8, 1.8] and list(vout) == [0.3, 0.3] and list(ready) == [1.7, 1.7]


def test_garbled_trace_fails():
    with pytest.raises(dip_figure.DipError):
        dip_figure.read_trace(CASES / "wake_trace_garbled.dat")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(dip_figure.DipError):
        dip_figure.read_trace(tmp_path / "none.dat")
