#==============================================================================
# test_modelfit.py    Model parameter extraction against known blocks
#==============================================================================
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import model
import modelfit
from modelfit import FitError

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "benches" / "model.py"

FREQUENCY = np.logspace(3, 8, 51)
OMEGA = 2 * np.pi * FREQUENCY


def write_ac(path, *vectors):
    with open(path, "w") as handle:
        for index, frequency in enumerate(FREQUENCY):
            fields = []
            for vector in vectors:
                fields += [frequency, vector[index].real, vector[index].imag]
            handle.write(" ".join(f"{value:.12e}" for value in fields) + "\n")


#------------------------------------------------------------------------------
# Stage 2 transfer
#------------------------------------------------------------------------------

def inverse_transfer(vout, v1q=0.67, p1=-1 / 75, p2=2e-3, p3=-4e-3, vmid=0.85):
    x = vout - vmid
    return v1q + p1 * x + p2 * x**2 + p3 * x**3


VOUT = np.arange(0.25, 1.45 + 1e-9, 0.005)


def test_curve_terms_and_operating_point():
    v1q, a2, a3 = modelfit.transfer_fit(VOUT, inverse_transfer(VOUT), 0.85, 0.3, 1.4)
    assert v1q == pytest.approx(0.67, abs=1e-9)
    assert a2 == pytest.approx(-0.15, rel=1e-6)
    assert a3 == pytest.approx(0.3, rel=1e-6)


def test_cubic_term_doubled_is_seen():
    _, _, single = modelfit.transfer_fit(VOUT, inverse_transfer(VOUT), 0.85, 0.3, 1.4)
    _, _, double = modelfit.transfer_fit(VOUT, inverse_transfer(VOUT, p3=-8e-3), 0.85, 0.3, 1.4)
    assert double == pytest.approx(2 * single, rel=1e-6)


# A stage whose out1 bows upward needs less current at both ends of the swing
@pytest.mark.parametrize("p2, a2", [(2e-3, -0.15), (-2e-3, 0.15), (4e-3, -0.3), (0.0, 0.0)])
def test_quadratic_term_sign_and_scale(p2, a2):
    _, fitted, a3 = modelfit.transfer_fit(VOUT, inverse_transfer(VOUT, p2=p2), 0.85, 0.3, 1.4)
    assert fitted == pytest.approx(a2, rel=1e-6, abs=1e-9)
    assert a3 == pytest.approx(0.3, rel=1e-6)


def test_quadratic_term_about_another_level():
    # The same curve read about 1.0 V: its x^2 term picks up 3 p3 (0.15 V)
    _, a2, _ = modelfit.transfer_fit(VOUT, inverse_transfer(VOUT), 1.0, 0.3, 1.4)
    p1 = -1 / 75 + 2 * 2e-3 * 0.15 + 3 * -4e-3 * 0.15**2
    assert a2 == pytest.approx((2e-3 + 3 * -4e-3 * 0.15) / p1, rel=1e-6)


def test_garbled_transfer_record_fails():
    with pytest.raises(FitError, match="not a number"):
        modelfit.read_transfer(CASES / "model_transfer_garbled.dat")


def test_non_inverting_transfer_fails():
    vout = np.arange(0.25, 1.45 + 1e-9, 0.005)
    with pytest.raises(FitError, match="invert"):
        modelfit.transfer_fit(vout, inverse_transfer(vout, p1=1 / 75), 0.85, 0.3, 1.4)


def test_transfer_short_of_the_span_fails():
    vout = np.arange(0.25, 1.2, 0.005)
    with pytest.raises(FitError, match="span"):
        modelfit.transfer_fit(vout, inverse_transfer(vout), 0.85, 0.3, 1.4)


def test_out1_at_a_level():
    vout = np.arange(0.25, 1.45 + 1e-9, 0.005)
    assert modelfit.out1_at(vout, inverse_transfer(vout), 0.85) == pytest.approx(0.67, abs=1e-6)
    with pytest.raises(FitError):
        modelfit.out1_at(vout, inverse_transfer(vout), 1.6)
    with pytest.raises(FitError, match="rise"):
        modelfit.out1_at(vout[::-1], inverse_transfer(vout)[::-1], 0.85)


#------------------------------------------------------------------------------
# Stage 1 over the input range
#------------------------------------------------------------------------------

LEVELS = np.arange(0.15, 0.70 + 1e-9, 0.05)


def transconductance(kcm, centre=0.425, gm=2e-4):
    return gm * (1 + kcm * (LEVELS - centre)) + 4e-6 * (LEVELS - centre) ** 2


def test_common_mode_slope_known_answer():
    kcm = modelfit.common_mode_slope(LEVELS, transconductance(-0.082), 0.425, 0.15, 0.70)
    assert kcm == pytest.approx(-0.082, abs=1e-4)


def test_common_mode_slope_about_another_level():
    # gm1 falls by 8.2% per volt of 0.425 V, so about 0.3 V it is 1.01 times higher
    kcm = modelfit.common_mode_slope(LEVELS, transconductance(-0.082), 0.3, 0.15, 0.70)
    assert kcm == pytest.approx(-0.082 / (1 + 0.082 * 0.125), abs=1e-4)


def test_common_mode_slope_of_a_flat_stage():
    kcm = modelfit.common_mode_slope(LEVELS, transconductance(0.0), 0.425, 0.15, 0.70)
    assert kcm == pytest.approx(0.0, abs=1e-4)


def test_common_mode_slope_of_the_wrong_sign_fails():
    with pytest.raises(FitError, match="sign"):
        modelfit.common_mode_slope(LEVELS, -transconductance(-0.082), 0.425, 0.15, 0.70)


def test_common_mode_sweep_short_of_the_span_fails():
    with pytest.raises(FitError, match="span"):
        modelfit.common_mode_slope(LEVELS[:9], transconductance(-0.082)[:9], 0.425, 0.15, 0.70)
    with pytest.raises(FitError, match="length"):
        modelfit.common_mode_slope(LEVELS, transconductance(-0.082)[:-1], 0.425, 0.15, 0.70)
    with pytest.raises(FitError, match="outside"):
        modelfit.common_mode_slope(LEVELS, transconductance(-0.082), 0.8, 0.15, 0.70)


def test_range_record(tmp_path):
    path = tmp_path / "range.dat"
    path.write_text("".join(f"{level:.2f} 2.6e-4\n" for level in LEVELS))
    levels, gm = modelfit.read_range(path)
    assert np.allclose(levels, LEVELS) and np.all(gm == 2.6e-4)


def test_range_record_garbled_or_out_of_order_fails(tmp_path):
    with pytest.raises(FitError, match="not a number"):
        modelfit.read_range(CASES / "model_range_garbled.dat")
    path = tmp_path / "range.dat"
    path.write_text("".join(f"{level:.2f} 2.6e-4\n" for level in LEVELS[::-1]))
    with pytest.raises(FitError, match="rise"):
        modelfit.read_range(path)


#------------------------------------------------------------------------------
# Small signal
#------------------------------------------------------------------------------

def test_output_resistance_and_capacitance(tmp_path):
    admittance = 1 / 2.6e6 + 1j * OMEGA * 0.55e-12
    write_ac(tmp_path / "out.dat", admittance)
    frequency, (read,) = modelfit.read_ac(tmp_path / "out.dat", 1)
    assert 1 / modelfit.conductance(frequency, read) == pytest.approx(2.6e6, rel=1e-3)
    assert modelfit.capacitance(frequency, read, 1e6) == pytest.approx(0.55e-12, rel=1e-6)


def test_capacitance_needs_a_sweep_point():
    admittance = 1j * OMEGA * 1e-12
    with pytest.raises(FitError, match="no point"):
        modelfit.capacitance(FREQUENCY, admittance, 1.5e6)


def test_transconductance_and_its_sign():
    current = 5.67e-3 - 1j * OMEGA * 90e-15
    assert modelfit.transconductance(FREQUENCY, current) == pytest.approx(5.67e-3)
    assert modelfit.transconductance(FREQUENCY, current, drive=2.0) == pytest.approx(2.835e-3)
    with pytest.raises(FitError, match="sign"):
        modelfit.transconductance(FREQUENCY, -current)


def test_series_branch():
    y12 = -1 / (185 + 1 / (1j * OMEGA * 0.99e-12))
    cc, rz = modelfit.series_branch(FREQUENCY, y12, 1e6)
    assert cc == pytest.approx(0.99e-12, rel=1e-6)
    assert rz == pytest.approx(185, rel=1e-6)


def test_series_branch_of_the_wrong_sign_fails():
    y12 = 1 / (185 + 1 / (1j * OMEGA * 0.99e-12))
    with pytest.raises(FitError):
        modelfit.series_branch(FREQUENCY, y12, 1e6)


def test_slew_current():
    assert modelfit.slew_current(-20e-6, 40e-6) == pytest.approx(30e-6)
    assert modelfit.slew_current(-40e-6, 20e-6) == pytest.approx(30e-6)
    with pytest.raises(FitError):
        modelfit.slew_current(20e-6, 40e-6)


def test_ac_record_with_two_vectors(tmp_path):
    first = 1j * OMEGA * 1e-12
    second = 5e-3 + 0 * OMEGA
    write_ac(tmp_path / "two.dat", first, second)
    frequency, (a, b) = modelfit.read_ac(tmp_path / "two.dat", 2)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(a, first) and np.allclose(b, second)


def test_ac_record_garbled_or_missing_fails(tmp_path):
    with pytest.raises(FitError, match="not a number"):
        modelfit.read_ac(CASES / "model_ac_garbled.dat", 1)
    with pytest.raises(FitError, match="cannot read"):
        modelfit.read_ac(tmp_path / "absent.dat", 1)
    with pytest.raises(FitError, match="columns"):
        write_ac(tmp_path / "one.dat", 1j * OMEGA)
        modelfit.read_ac(tmp_path / "one.dat", 2)


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

def test_wiring_of_the_core():
    wire = modelfit.wiring(CASES / "model_wiring.spice", "capnull_core", aliases=("x3_plate",))
    assert wire["c1"] == pytest.approx(15e-15)
    assert wire["c2"] == pytest.approx(120e-15)
    assert wire["cf"] == pytest.approx(9e-15)


def test_wiring_garbled_or_absent_fails():
    with pytest.raises(FitError, match="not understood"):
        modelfit.wiring(CASES / "model_wiring_garbled.spice", "capnull_core")
    with pytest.raises(FitError, match="no complete subcircuit"):
        modelfit.wiring(CASES / "model_wiring.spice", "capnull_stage9")
    with pytest.raises(FitError, match="no wiring capacitance on fb"):
        modelfit.wiring(CASES / "model_wiring.spice", "capnull_core", out1="fb")


def test_spice_numbers():
    assert modelfit.spice_number("10f") == pytest.approx(10e-15)
    assert modelfit.spice_number("2.5e-15") == pytest.approx(2.5e-15)
    assert modelfit.spice_number("1meg") == pytest.approx(1e6)
    assert modelfit.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(FitError):
        modelfit.spice_number("f10")


def test_ports_over_a_continuation():
    ports = modelfit.subckt_ports(CASES / "model_ports" / "capnull_stage1.spice", "capnull_stage1")
    assert ports == ["vdd", "vss", "inp", "inn", "pb", "nb", "out1", "ready", "mirror"]


def test_instance_joins_ports_by_name():
    line = model.instance("xsteer", "capnull_stage1", "p", folder=CASES / "model_ports")
    assert line == "xsteer vddp 0 inpp innp pbp nbp out1p readyp mirrorp capnull_stage1"


#------------------------------------------------------------------------------
# Figures and the command
#------------------------------------------------------------------------------

def test_sfdr_error():
    assert modelfit.sfdr_error_db(82.0, 80.5) == pytest.approx(1.5)
    assert modelfit.sfdr_error_db(80.5, 82.0) == pytest.approx(1.5)
    assert modelfit.sfdr_error_db(82.0, -9.6) == pytest.approx(91.6)
    for model_sfdr, transistor_sfdr in ((math.inf, 80.0), (80.0, math.nan)):
        with pytest.raises(FitError):
            modelfit.sfdr_error_db(model_sfdr, transistor_sfdr)


def test_card_carries_the_curve_terms():
    values = dict(gm1=2e-4, r1=2.6e6, c1=5e-13, isl=2e-5, kcm=-0.082, vicm=0.425, gm6=5e-3, r2=1.6e4, c2=2.5e-12, cf=9e-14,
                  cc=1.1e-12, rz=190.0, a2=-0.172, a3=0.24, vmid=0.85, v1q=0.718, iq=2.8e-4)
    fields = dict(word.split("=") for word in model.card(values).split()[3:])
    assert float(fields["a2"]) == -0.172 and float(fields["a3"]) == 0.24
    assert float(fields["kcm"]) == -0.082 and float(fields["vicm"]) == 0.425
    with pytest.raises(KeyError):
        model.card({key: value for key, value in values.items() if key != "a2"})


def test_ugf_error():
    assert modelfit.ugf_error_pct(33e6, 30e6) == pytest.approx(10.0)
    assert modelfit.ugf_error_pct(27e6, 30e6) == pytest.approx(10.0)
    with pytest.raises(FitError):
        modelfit.ugf_error_pct(-1.0, 30e6)


def test_command_outside_signoff_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


#------------------------------------------------------------------------------
# The loopgain bench taken over
#------------------------------------------------------------------------------

LOOPGAIN = model.LOOPGAIN.read_text().splitlines()


def test_transistor_follower_takes_the_run_levels():
    deck = model.follower_deck(LOOPGAIN, {"capnull_core", "capnull_bias"}, "h.spice", "c.spice", 0.7)
    text = "\n".join(deck)
    assert deck[1:4] == [".include h.spice", ".include c.spice", ".param vcm=0.7"]
    assert "vdd=" not in text and "vcm=0.3" not in text
    assert "capnull_core.spice" not in text
    assert any(line.startswith("xcore ") for line in deck)


def test_model_follower_replaces_the_core():
    deck = model.follower_deck(LOOPGAIN, {"capnull_core"}, "h.spice", "c.spice", 0.3,
                               ".model capnull_model capnull gm1=1e-4")
    assert "ncore vdd 0 inp ld drv capnull_model" in deck
    assert not any(line.startswith(".nodeset") for line in deck)
    assert not any("rzok_op" in line for line in deck)
    assert not any(line.startswith(("xcore ", "xbias ")) for line in deck)
    assert deck[deck.index(".control") + 1] == "pre_osdi capnull.osdi"


def test_follower_without_a_core_line_fails():
    lines = [line for line in LOOPGAIN if not line.startswith("xcore ")]
    with pytest.raises(model.BenchError, match="xcore"):
        model.follower_deck(lines, set(), "h.spice", "c.spice", 0.3, ".model capnull_model capnull")


# Sweep points off the servo's balance
def test_balanced_drops_a_point_off_balance():
    vout = np.linspace(0.25, 1.45, 41)
    out1 = 0.7 - 0.0125 * (vout - 0.85)
    residual = np.full(41, 1e-9)
    out1[7], residual[7] = 0.236, 4e-4
    kept_vout, kept_out1, dropped = modelfit.balanced(vout, out1, residual, 3e-4)
    assert dropped == 1 and len(kept_vout) == 40
    assert 0.236 not in kept_out1 and vout[7] not in kept_vout


def test_balanced_refuses_a_sweep_mostly_off_balance():
    vout = np.linspace(0.25, 1.45, 41)
    residual = np.where(np.arange(41) % 5 == 0, 1e-3, 1e-9)
    with pytest.raises(modelfit.FitError):
        modelfit.balanced(vout, 0.7 - 0.0125 * vout, residual, 3e-4)


def test_transfer_with_two_sweeps_fails(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text("".join(f"{v:g} 0.7 {v + 0.01:g} 1e-9\n" for v in np.linspace(0.25, 1.45, 10)))
    with pytest.raises(modelfit.FitError):
        modelfit.read_transfer(path)


#------------------------------------------------------------------------------
# The thd bench taken over
#------------------------------------------------------------------------------

THD = model.THD_DECK.read_text().splitlines()
SWING = {"vpp": 1.1, "fin": 1e5, "vmid": 0.85}


def test_transistor_channel_takes_the_model_swing():
    deck = model.thd_deck(THD, {"capnull_core", "capnull_bias"}, "h.spice", "c.spice", SWING)
    assert deck[1:4] == [".include h.spice", ".include c.spice", ".param vpp=1.1 fin=100000 vmid=0.85"]
    assert sum(line.lower().startswith(".param") for line in deck) == 1
    assert not any("capnull_core.spice" in line for line in deck)
    assert any(line.endswith("spice/capnull.spice") for line in deck)
    assert deck[deck.index(".control") + 1] == "set numdgt=10"


def test_transistor_channel_with_a_foreign_parameter_fails():
    lines = [line.replace("vmid=0.85", "vmid=0.85 vcm=0.4") if line.startswith(".param") else line
             for line in THD]
    with pytest.raises(model.BenchError, match="take over"):
        model.thd_deck(lines, set(), "h.spice", "c.spice", SWING)
    with pytest.raises(model.BenchError, match="one .param"):
        model.thd_deck([line for line in THD if not line.startswith(".param")], set(), "h.spice",
                       "c.spice", SWING)
