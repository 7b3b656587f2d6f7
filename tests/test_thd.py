#==============================================================================
# test_thd.py    THD extractor against planted harmonics
#==============================================================================
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import thd

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "benches" / "thd.py"

FIN = 1e5


def record(harmonics, cycles=4, count=4096, both_ends=True, offset=0.85):
    dt = cycles / FIN / count
    points = count + 1 if both_ends else count
    t = np.arange(points) * dt
    v = offset + 0.5 * np.sin(2 * np.pi * FIN * t)
    for order, (level_db, phase) in harmonics.items():
        v += 0.5 * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * FIN * t + phase)
    return t, v


def write(path, t, v):
    with open(path, "w") as handle:
        for time, value in zip(t, v):
            handle.write(f" {time:.12e} {value:.12e}\n")


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)


def test_planted_third():
    t, v = record({3: (-60.0, 0.3)})
    values, cycles = thd.coherent_record(t, v, FIN)
    assert cycles == 4
    assert thd.thd_db(values, cycles) == pytest.approx(-60.0, abs=0.05)


def test_factor_of_two():
    t, v = record({3: (-60.0 + 20 * math.log10(2), 0.0)})
    values, cycles = thd.coherent_record(t, v, FIN)
    assert thd.thd_db(values, cycles) == pytest.approx(-53.98, abs=0.05)


def test_second_and_third_add():
    t, v = record({2: (-66.0, 1.0), 3: (-63.0, -0.4)})
    values, cycles = thd.coherent_record(t, v, FIN)
    expected = 10 * math.log10(10 ** (-6.6) + 10 ** (-6.3))
    assert thd.thd_db(values, cycles) == pytest.approx(expected, abs=0.05)


def test_record_without_end_point():
    t, v = record({3: (-70.0, 0.0)}, both_ends=False)
    values, cycles = thd.coherent_record(t, v, FIN)
    assert len(values) == 4096
    assert thd.thd_db(values, cycles) == pytest.approx(-70.0, abs=0.05)


def test_harmonic_above_nyquist_folds():
    # 64 samples a period: the 9th harmonic sits below Nyquist, fold test with 16
    t, v = record({5: (-55.0, 0.0)}, cycles=4, count=64)
    values, cycles = thd.coherent_record(t, v, FIN)
    assert thd.thd_db(values, cycles) == pytest.approx(-55.0, abs=0.05)


def test_not_coherent_fails():
    t, v = record({3: (-60.0, 0.0)})
    with pytest.raises(thd.ThdError):
        thd.coherent_record(t[:-700], v[:-700], FIN)


def test_wrong_frequency_fails():
    t, v = record({3: (-60.0, 0.0)})
    with pytest.raises(thd.ThdError):
        thd.coherent_record(t, v, FIN * 1.1)


def test_script_round_trip(tmp_path):
    t, v = record({3: (-62.0, 0.7)})
    path = tmp_path / "thd.dat"
    write(path, t, v)
    result = run(path, "--fin", str(FIN))
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "thd_db"
    assert float(value) == pytest.approx(-62.0, abs=0.05)


@pytest.mark.parametrize("name", ["thd_garbled.dat", "missing.dat"])
def test_bad_input_fails(name):
    result = run(CASES / name, "--fin", str(FIN))
    assert result.returncode != 0
    assert "thd_db" not in result.stdout


def test_no_frequency_fails(tmp_path):
    t, v = record({3: (-60.0, 0.0)})
    path = tmp_path / "thd.dat"
    write(path, t, v)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
