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


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.strip().splitlines())
    return {name: float(value) for name, value in pairs}


def test_script_round_trip(tmp_path):
    t, v = record({3: (-62.0, 0.7)})
    path = tmp_path / "thd.dat"
    write(path, t, v)
    result = run(f"vout={path}", "--fin", str(FIN))
    assert result.returncode == 0
    printed = figures(result.stdout)
    assert set(printed) == {"thd_vout_db", "thd_db"}
    assert printed["thd_vout_db"] == pytest.approx(-62.0, abs=0.05)
    assert printed["thd_db"] == printed["thd_vout_db"]


#------------------------------------------------------------------------------
# Worst of vout and the capacitor
#------------------------------------------------------------------------------

@pytest.mark.parametrize("vout, cap, probe", [(-50.0, -70.0, "vout"), (-70.0, -50.0, "cap")])
def test_worst_of_two(vout, cap, probe):
    assert thd.worst({"vout": vout, "cap": cap}) == (probe, -50.0)
    assert thd.worst({"cap": cap, "vout": vout}) == (probe, -50.0)


@pytest.mark.parametrize("vout, cap", [(-81.0, -44.0), (-44.0, -81.0)])
def test_script_prints_both_and_worst(tmp_path, vout, cap):
    for name, level in (("vout", vout), ("cap", cap)):
        t, v = record({2: (level - 3.0, 0.2), 3: (level - 3.0, -1.1)})
        write(tmp_path / f"thd_{name}.dat", t, v)
    result = subprocess.run([sys.executable, str(SCRIPT), "--fin", str(FIN)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    # two equal harmonics each 3 dB below the level sum to it
    expected_vout = 10 * math.log10(2 * 10 ** ((vout - 3.0) / 10))
    expected_cap = 10 * math.log10(2 * 10 ** ((cap - 3.0) / 10))
    assert printed["thd_vout_db"] == pytest.approx(expected_vout, abs=0.05)
    assert printed["thd_cap_db"] == pytest.approx(expected_cap, abs=0.05)
    assert printed["thd_db"] == pytest.approx(-44.0, abs=0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(thd.ThdError):
        thd.worst({})


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["thd_garbled.dat", "thd_empty.dat", "missing.dat"])
def test_bad_input_fails(name):
    result = run(f"vout={CASES / name}", "--fin", str(FIN))
    assert result.returncode != 0
    assert "thd_db" not in result.stdout


@pytest.mark.parametrize("name", ["thd_garbled.dat", "thd_empty.dat", "missing.dat"])
def test_bad_capacitor_record_fails(tmp_path, name):
    t, v = record({3: (-70.0, 0.0)})
    write(tmp_path / "thd_vout.dat", t, v)
    result = run(f"vout={tmp_path / 'thd_vout.dat'}", f"cap={CASES / name}", "--fin", str(FIN))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "probe cap" in result.stderr


@pytest.mark.parametrize("records", [["thd_garbled.dat"], ["=thd_garbled.dat"], ["vout="],
                                     ["vout=a.dat", "vout=b.dat"]])
def test_bad_record_argument_fails(records):
    result = run(*records, "--fin", str(FIN))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "--fin", str(FIN)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_frequency_fails(tmp_path):
    t, v = record({3: (-60.0, 0.0)})
    path = tmp_path / "thd.dat"
    write(path, t, v)
    result = subprocess.run([sys.executable, str(SCRIPT), f"vout={path}"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


#------------------------------------------------------------------------------
# SFDR
#------------------------------------------------------------------------------

def test_harmonic_level_of_a_planted_second():
    t, v = record({2: (-80.0, 0.7), 3: (-95.0, 0.0)}, cycles=31, count=65536)
    values, cycles = thd.coherent_record(t, v, FIN)
    assert thd.harmonic_db(values, cycles, 2) == pytest.approx(-80.0, abs=0.01)
    assert thd.harmonic_db(values, cycles, 3) == pytest.approx(-95.0, abs=0.01)


def test_sfdr_of_a_planted_third():
    t, v = record({3: (-80.0, 0.3)}, cycles=31, count=65536)
    values, cycles = thd.coherent_record(t, v, FIN)
    assert thd.sfdr_db(values, cycles) == pytest.approx(80.0, abs=0.01)


def test_sfdr_finds_the_largest_of_two_spurs():
    for low, high in ((-90.0, -75.0), (-75.0, -90.0)):
        t, v = record({2: (low, 0.0), 5: (high, 1.0)}, cycles=31, count=65536)
        values, cycles = thd.coherent_record(t, v, FIN)
        assert thd.sfdr_db(values, cycles) == pytest.approx(75.0, abs=0.01)


def test_sfdr_sees_a_line_off_the_harmonics():
    t, v = record({}, cycles=31, count=65536)
    v = v + 0.5 * 10 ** (-70 / 20) * np.sin(2 * np.pi * FIN * 40 / 31 * t)
    values, cycles = thd.coherent_record(t, v, FIN)
    assert thd.sfdr_db(values, cycles) == pytest.approx(70.0, abs=0.01)


def test_sfdr_of_too_short_a_record_fails():
    with pytest.raises(thd.ThdError):
        thd.sfdr_db(np.sin(np.linspace(0, 2 * np.pi, 8, endpoint=False)), 4)
