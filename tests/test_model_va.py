#==============================================================================
# test_model_va.py    Verilog-A model against its own equations
#==============================================================================
import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

SOURCE = pathlib.Path(__file__).parent.parent / "model" / "capnull.va"

CARD = dict(gm1=2.2e-4, r1=2.6e6, c1=0.55e-12, isl=30e-6, gm6=5.7e-3, r2=13e3, c2=0.4e-12,
            cf=90e-15, cc=1.0e-12, rz=185.0, a2=-0.17, a3=0.3, vmid=0.85, v1q=0.67, iq=0.4e-3,
            kcm=-0.08, vicm=0.4)
LOAD = 2.5e-12


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "capnull.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], cwd=folder, check=True,
                   capture_output=True)
    return target


def simulate(folder, osdi, card, body, control):
    fields = " ".join(f"{key}={value:.10g}" for key, value in card.items())
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        "* model equations test",
        f".model capnull_model capnull {fields}",
        body,
        ".control",
        f"pre_osdi {osdi}",
        "set numdgt=12",
        control,
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def printed(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert match, f"{name} not printed"
    return float(match.group(1))


#------------------------------------------------------------------------------
# Small signal
#------------------------------------------------------------------------------

def nodal_gain(frequency, card, load):
    """vout per volt of vd, from the three node equations of the model."""
    gains = []
    for f in frequency:
        s = 2j * math.pi * f
        gz = 1 / card["rz"]
        matrix = np.array([
            [1 / card["r1"] + s * card["c1"] + gz + s * card["cf"], -gz, -s * card["cf"]],
            [-gz, gz + s * card["cc"], -s * card["cc"]],
            [card["gm6"] - s * card["cf"], -s * card["cc"],
             1 / card["r2"] + s * (card["c2"] + card["cc"] + card["cf"] + load)],
        ])
        gains.append(np.linalg.solve(matrix, np.array([-card["gm1"], 0, 0]))[2])
    return np.array(gains)


def open_loop(tmp_path, osdi, card):
    body = "\n".join([
        "vsup vdd 0 1.8",
        "vinp inp 0 dc 0.4 ac 1",
        "vinn inn 0 dc 0.4",
        "ncore vdd 0 inp inn vout capnull_model",
        f"cload vout 0 {LOAD}",
    ])
    simulate(tmp_path, osdi, card, body, "ac dec 5 10 1g\nwrdata gain.dat v(vout)")
    data = np.loadtxt(tmp_path / "gain.dat")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_open_loop_follows_the_node_equations(tmp_path, osdi):
    frequency, gain = open_loop(tmp_path, osdi, CARD)
    expected = nodal_gain(frequency, CARD, LOAD)
    assert np.max(np.abs(gain / expected - 1)) < 1e-4


def test_dc_gain_is_the_product_of_the_stages(tmp_path, osdi):
    _, gain = open_loop(tmp_path, osdi, CARD)
    product = CARD["gm1"] * CARD["r1"] * CARD["gm6"] * CARD["r2"]
    assert abs(gain[0]) == pytest.approx(product, rel=1e-3)
    assert gain[0].real > 0


def test_halved_cc_moves_the_response(tmp_path, osdi):
    card = dict(CARD, cc=CARD["cc"] / 2)
    frequency, gain = open_loop(tmp_path, osdi, card)
    assert np.max(np.abs(gain / nodal_gain(frequency, card, LOAD) - 1)) < 1e-4
    assert np.max(np.abs(gain / nodal_gain(frequency, CARD, LOAD) - 1)) > 0.1


#------------------------------------------------------------------------------
# Large signal
#------------------------------------------------------------------------------

DC_CARD = dict(CARD, gm1=1e-4, isl=1e-5, r1=1e4, gm6=1e-3, r2=1e4, a2=-0.5, a3=2.0, v1q=0.6, kcm=0.0)


def held_output(tmp_path, osdi, card, vd, level, common=0.4):
    body = "\n".join([
        "vsup vdd 0 1.8",
        f"vinp inp 0 {common + vd / 2}",
        f"vinn inn 0 {common - vd / 2}",
        "ncore vdd 0 inp inn vout capnull_model",
        f"vhold vout 0 {level}",
    ])
    text = simulate(tmp_path, osdi, card, body,
                    "op\nlet iout = -i(vhold)\nlet isup = -i(vsup)\nprint iout isup")
    return printed(text, "iout"), printed(text, "isup")


@pytest.mark.parametrize("vd, level", [(0.05, 1.15), (-0.05, 0.55), (0.0, 1.4), (0.5, 0.3)])
def test_tanh_slew_and_curved_output(tmp_path, osdi, vd, level):
    card = DC_CARD
    x = level - card["vmid"]
    out1 = card["v1q"] - card["r1"] * card["isl"] * math.tanh(card["gm1"] * vd / card["isl"])
    expected = card["gm6"] * (out1 - card["v1q"]) + (x + card["a2"] * x**2 + card["a3"] * x**3) / card["r2"]
    current, supply = held_output(tmp_path, osdi, card, vd, level)
    assert current == pytest.approx(expected, rel=1e-6, abs=1e-12)
    assert supply == pytest.approx(card["iq"], rel=1e-6)


def test_doubled_cubic_term_is_seen(tmp_path, osdi):
    single, _ = held_output(tmp_path, osdi, DC_CARD, 0.0, 1.4)
    double, _ = held_output(tmp_path, osdi, dict(DC_CARD, a3=4.0), 0.0, 1.4)
    x = 1.4 - DC_CARD["vmid"]
    assert double - single == pytest.approx(2.0 * x**3 / DC_CARD["r2"], rel=1e-6)


# The x^2 term adds the same current on both sides of vmid, with the sign of a2
@pytest.mark.parametrize("level", [1.4, 0.3])
def test_quadratic_term_sign_and_scale(tmp_path, osdi, level):
    flat, _ = held_output(tmp_path, osdi, dict(DC_CARD, a2=0.0), 0.0, level)
    bowed, _ = held_output(tmp_path, osdi, dict(DC_CARD, a2=0.8), 0.0, level)
    x = level - DC_CARD["vmid"]
    assert bowed - flat == pytest.approx(0.8 * x**2 / DC_CARD["r2"], rel=1e-6)
    assert bowed > flat


# gm1 follows the input common mode, the tail current does not
@pytest.mark.parametrize("common", [0.15, 0.4, 0.7])
def test_gm1_over_the_input_common_mode(tmp_path, osdi, common):
    card = dict(DC_CARD, kcm=-0.3, vicm=0.4)
    vd = 0.02
    current, _ = held_output(tmp_path, osdi, card, vd, card["vmid"], common)
    gm = card["gm1"] * (1 - 0.3 * (common - 0.4))
    out1 = card["v1q"] - card["r1"] * card["isl"] * math.tanh(gm * vd / card["isl"])
    assert current == pytest.approx(card["gm6"] * (out1 - card["v1q"]), rel=1e-6)
    if common != 0.4:
        flat, _ = held_output(tmp_path, osdi, dict(card, kcm=0.0), vd, card["vmid"], common)
        assert (abs(current) < abs(flat)) == (common > 0.4)

