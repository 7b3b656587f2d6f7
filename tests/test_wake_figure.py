#==============================================================================
# test_wake_figure.py    Edge finder and record reader of the wake figure
#==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "datasheet"))

import wake_figure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


# Edges
def test_edge_interpolates_the_crossing():
    time = np.linspace(0, 1e-6, 101)
    values = np.clip((time - 0.4e-6) * 1.8e7, 0, 1.8)
    assert wake_figure.edge(time, values, 0.9, 0.0) == pytest.approx(0.45e-6, rel=1e-6)


def test_edge_skips_edges_before_the_start():
    time = np.linspace(0, 4e-6, 401)
    values = np.where((time > 1e-6) & (time < 2e-6), 1.8, 0.0)
    values = np.where(time > 3e-6, 1.8, values)
    assert wake_figure.edge(time, values, 0.9, 2.5e-6) == pytest.approx(3.005e-6, abs=6e-9)


def test_edge_refuses_a_falling_only_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(wake_figure.WakeError):
        wake_figure.edge(time, 1.8 - time * 1e6, 0.9, 0.0)


# Records
def test_trace_columns_in_order(tmp_path):
    path = tmp_path / "wake_trace.dat"
    rows = [f"{t:g} 1.8 {t:g} 0.2 {t:g} 0.7 {t:g} 1.1" for t in (0.0, 1e-9)]
    path.write_text("\n".join(rows) + "\n")
    time, en, ready, vout, rzok = wake_figure.read_trace(path)
    assert list(en) == [1.8, 1.8] and list(ready) == [0.2, 0.2]
    assert list(vout) == [0.7, 0.7] and list(rzok) == [1.1, 1.1]


def test_garbled_trace_fails():
    with pytest.raises(wake_figure.WakeError):
        wake_figure.read_trace(CASES / "wake_trace_garbled.dat")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(wake_figure.WakeError):
        wake_figure.read_trace(tmp_path / "none.dat")
