#==============================================================================
# test_sweeps.py    Linearity and spectrum figures of the model sweeps
#==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent.parent / "model"))

import sweeps  # noqa: E402

VIN = np.arange(0.15, 0.70 + 1e-9, 0.0005)


def test_gain_error_of_a_straight_line():
    gain, error, inl = sweeps.linearity(VIN, 2.01 * VIN + 0.003)
    assert gain == pytest.approx(2.01, rel=1e-9)
    assert error == pytest.approx(0.5, rel=1e-6)
    assert np.max(np.abs(inl)) < 1e-9


def test_inl_of_a_planted_bow():
    # A parabola a x^2 over +-h leaves 2/3 a h^2 at the ends of its best-fit line
    middle, half = 0.425, 0.275
    bow = 4e-3
    vout = 2 * VIN + bow * ((VIN - middle) / half) ** 2
    gain, error, inl = sweeps.linearity(VIN, vout)
    assert gain == pytest.approx(2.0, rel=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(1e3 * 2 / 3 * bow, rel=2e-3)
    assert inl[0] > 0 and inl[len(inl) // 2] < 0


def test_falling_or_short_transfer_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.linearity(VIN[::-1], 2 * VIN[::-1])
    with pytest.raises(sweeps.SweepError):
        sweeps.linearity(VIN[:2], 2 * VIN[:2])
    with pytest.raises(sweeps.SweepError):
        sweeps.linearity(VIN, 2 * VIN[:-1])


def test_spectrum_levels():
    count, cycles = 4096, 31
    t = np.arange(count) / count
    v = 0.5 * np.sin(2 * np.pi * cycles * t) + 0.5e-4 * np.sin(2 * np.pi * 3 * cycles * t)
    levels = sweeps.spectrum_db(v, cycles)
    assert levels[cycles] == pytest.approx(0.0, abs=1e-9)
    assert levels[3 * cycles] == pytest.approx(-80.0, abs=0.01)


@pytest.mark.parametrize("figures, status", [
    ({"thd_db": -80.0, "sfdr_db": 82.0, "gain": 2.0}, "met"),
    ({"thd_db": -59.0, "sfdr_db": 82.0, "gain": 2.0}, "missed: thd above -60 dB"),
    ({"thd_db": -80.0, "sfdr_db": 69.0, "gain": 2.0}, "missed: sfdr below 70 dB"),
    ({"thd_db": -80.0, "sfdr_db": 82.0, "gain": 2.03}, "missed: gain outside 1.98 to 2.02"),
    ({"thd_db": -80.0, "sfdr_db": 82.0, "gain": 1.97}, "missed: gain outside 1.98 to 2.02"),
])
def test_verdict(figures, status):
    assert sweeps.verdict(figures) == status
