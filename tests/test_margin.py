#==============================================================================
# test_margin.py    Margin extractor against analytic loop gains
#==============================================================================
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import margin

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "benches" / "margin.py"


# Two poles and a zero
def two_pole_zero(frequency, a0, p1, p2, zero, right_half=False):
    s = 2j * np.pi * frequency
    sign = -1.0 if right_half else 1.0
    return a0 * (1 + sign * s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_margin(a0, p1, p2, zero, right_half=False):
    """Unity crossing by bisection on the analytic magnitude."""
    def magnitude(f):
        return abs(two_pole_zero(np.array([f]), a0, p1, p2, zero, right_half)[0])

    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    f = math.sqrt(low * high)
    sign = -1.0 if right_half else 1.0
    phase = -math.degrees(math.atan(f / p1)) - math.degrees(math.atan(f / p2)) + sign * math.degrees(math.atan(f / zero))
    return 180 + phase, f


def sweep(points_per_decade=20, start=1.0, stop=1e10):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * points_per_decade) + 1)


def write(path, frequency, gain):
    with open(path, "w") as handle:
        for f, t in zip(frequency, gain):
            handle.write(f" {f:.9e} {t.real:.9e} {t.imag:.9e}\n")


@pytest.mark.parametrize("right_half", [False, True])
def test_two_pole_zero(right_half):
    f = sweep()
    gain = two_pole_zero(f, 3000, 12e3, 90e6, 250e6, right_half)
    pm, ugf = margin.margins(f, gain)
    expected_pm, expected_ugf = exact_margin(3000, 12e3, 90e6, 250e6, right_half)
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)


def test_zero_side_moves_margin():
    # A right-half-plane zero costs phase, a left-half-plane one adds it
    f = sweep()
    left, _ = margin.margins(f, two_pole_zero(f, 3000, 12e3, 90e6, 100e6, False))
    right, _ = margin.margins(f, two_pole_zero(f, 3000, 12e3, 90e6, 100e6, True))
    assert left - right > 20


def test_factor_of_two_in_gain():
    f = sweep()
    _, ugf1 = margin.margins(f, two_pole_zero(f, 2000, 10e3, 200e6, 1e9))
    _, ugf2 = margin.margins(f, two_pole_zero(f, 4000, 10e3, 200e6, 1e9))
    assert ugf2 / ugf1 == pytest.approx(2.0, rel=0.08)


def test_inverted_loop_gain_fails():
    f = sweep()
    with pytest.raises(margin.MarginError):
        margin.margins(f, -two_pole_zero(f, 3000, 12e3, 90e6, 250e6))


def test_no_crossing_fails():
    f = sweep(stop=1e5)
    with pytest.raises(margin.MarginError):
        margin.margins(f, two_pole_zero(f, 3000, 12e3, 90e6, 250e6))


def test_below_unity_fails():
    f = sweep()
    with pytest.raises(margin.MarginError):
        margin.margins(f, two_pole_zero(f, 0.5, 12e3, 90e6, 250e6))


# Worst of several crossings, in both orders
def resonant(frequency, dip_first):
    """Loop gains that cross unity three times, from a notch below or a peak above the main crossing."""
    s = 2j * np.pi * frequency
    base = 1000 / (1 + s / (2 * np.pi * 1e3))
    w0 = 2 * np.pi * (3e5 if dip_first else 3e6)
    shape = (s**2 + s * w0 / 20.0 + w0**2) / (s**2 + s * w0 + w0**2)
    return base * (shape if dip_first else 1 / shape)


def analytic_crossings(function, frequency):
    """Each unity crossing bisected on the analytic function, with its margin."""
    magnitude = np.abs(function(frequency))
    found = []
    for i in np.nonzero((magnitude[1:] > 1) != (magnitude[:-1] > 1))[0]:
        low, high = frequency[i], frequency[i + 1]
        low_above = abs(function(np.array([low]))[0]) > 1
        for _ in range(100):
            middle = math.sqrt(low * high)
            if (abs(function(np.array([middle]))[0]) > 1) == low_above:
                low = middle
            else:
                high = middle
        dense = np.logspace(0, math.log10(low), 20000)
        phase = np.degrees(np.unwrap(np.angle(function(dense))))[-1]
        found.append((low, 180 + phase))
    return found


@pytest.mark.parametrize("dip_first", [True, False])
def test_worst_crossing(dip_first):
    f = sweep(points_per_decade=200)
    function = lambda x: resonant(x, dip_first)
    expected = analytic_crossings(function, f)
    assert len(expected) == 3
    margins_found = [p for _, p in expected]
    # the worst is a different crossing in the two cases
    worst_index = margins_found.index(min(margins_found))
    assert worst_index == (0 if dip_first else 2)
    pm, ugf = margin.margins(f, function(f))
    assert pm == pytest.approx(min(margins_found), abs=1.0)
    assert ugf == pytest.approx(min(fr for fr, _ in expected), rel=0.01)


def test_file_round_trip(tmp_path):
    f = sweep()
    gain = two_pole_zero(f, 3000, 12e3, 90e6, 250e6, True)
    path = tmp_path / "loop.dat"
    write(path, f, gain)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    expected_pm, expected_ugf = exact_margin(3000, 12e3, 90e6, 250e6, True)
    assert float(lines["pm_deg"]) == pytest.approx(expected_pm, abs=0.3)
    assert float(lines["ugf_mhz"]) == pytest.approx(expected_ugf / 1e6, rel=0.01)


@pytest.mark.parametrize("name", ["loop_garbled.dat", "loop_short_row.dat", "missing.dat"])
def test_bad_input_fails(name):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_no_signoff_dir_fails():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0


# A right-half-plane pole, as Cc on the mirror's diode side makes one
def right_half_pole(frequency, second=1e9):
    s = 2j * np.pi * frequency
    return 1000 / ((1 - s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second)))


@pytest.mark.parametrize("second", [1e9, 3e6])
def test_right_half_pole_fails(second):
    f = sweep(points_per_decade=40)
    with pytest.raises(margin.MarginError, match="right-half-plane pole"):
        margin.margins(f, right_half_pole(f, second))


def test_margin_past_minus_180_is_negative():
    f = sweep(points_per_decade=200)
    s = 2j * np.pi * f
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e2)) * (1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e5)))
    pm, _ = margin.margins(f, gain)
    expected = analytic_crossings(lambda x: 1e4 / ((1 + 2j * np.pi * x / (2 * np.pi * 1e2))
                                                   * (1 + 2j * np.pi * x / (2 * np.pi * 1e4))
                                                   * (1 + 2j * np.pi * x / (2 * np.pi * 1e5))), f)
    assert expected[0][1] < 0
    assert pm == pytest.approx(expected[0][1], abs=0.5)


def test_unity_gain_frequency_of_a_right_half_pole():
    f = sweep(points_per_decade=200)
    ugf = margin.unity_gain_frequency(f, right_half_pole(f))
    assert ugf == pytest.approx(1e3 * math.sqrt(1e6 - 1), rel=2e-3)


def test_unity_gain_frequency_agrees_with_margins():
    f = sweep(points_per_decade=40)
    gain = two_pole_zero(f, 1e4, 1e3, 30e6, 60e6)
    assert margin.unity_gain_frequency(f, gain) == margin.margins(f, gain)[1]
    with pytest.raises(margin.MarginError, match="not positive"):
        margin.unity_gain_frequency(f, -gain)
