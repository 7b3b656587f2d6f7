#==============================================================================
# modelfit.py    Model parameters from block bench records
#==============================================================================
"""Each function takes what one block bench wrote and returns model parameters
in SI units. Records that cannot give a parameter raise FitError, never a
default value.
"""

import math
import re

import numpy as np

import columns


class FitError(Exception):
    pass


#------------------------------------------------------------------------------
# Records
#------------------------------------------------------------------------------

def read_transfer(path):
    """(vout, out1, servo residual) of a DC sweep written as 'vout out1 vout residual'."""
    data = columns.read(path, 4, FitError)
    if len(data) < 8:
        raise FitError(f"{path}: too few points ({len(data)})")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise FitError(f"{path}: the two vectors do not share one sweep")
    return data[:, 0], data[:, 1], data[:, 3]


# A DC sweep point whose servo is this far from balance did not converge
BALANCE  = 1e-3
DROPPED  = 0.05


def balanced(vout, out1, residual, current):
    """The sweep's points at which the out1 servo balanced the stage.

    ngspice can return a point of a DC sweep whose Newton iteration fell back
    to gmin stepping and stopped off the solution, with the servo's current far
    from zero. Such points are dropped, up to a twentieth of the sweep.
    """
    vout, out1, residual = (np.asarray(values, dtype=float) for values in (vout, out1, residual))
    good = np.abs(residual) <= BALANCE * abs(current)
    dropped = int(np.count_nonzero(~good))
    if dropped > DROPPED * len(vout):
        raise FitError(f"the servo is off balance at {dropped} of {len(vout)} sweep points")
    return vout[good], out1[good], dropped


def read_ac(path, count):
    """Frequency and `count` complex vectors of an AC wrdata record."""
    data = columns.read(path, 3 * count, FitError)
    if len(data) < 2:
        raise FitError(f"{path}: too few points ({len(data)})")
    frequency = data[:, 0]
    for index in range(1, count):
        if not np.allclose(data[:, 3 * index], frequency):
            raise FitError(f"{path}: vectors do not share one frequency scale")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies must be positive and rising")
    vectors = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]
    return frequency, vectors


def at_frequency(frequency, vector, target):
    """Value at `target`, which must be one of the sweep's points within 1%."""
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > 0.01:
        raise FitError(f"no point at {target:g} Hz (nearest {frequency[index]:g} Hz)")
    return vector[index]


#------------------------------------------------------------------------------
# Stage 2 transfer
#------------------------------------------------------------------------------

def transfer_fit(vout, out1, vmid, low, high):
    """Cubic through the stage's inverse transfer about vmid.

    The fit is out1 = v1q + p1 x + p2 x^2 + p3 x^3 with x = vout - vmid, over
    low to high. With the output held, gm6 (out1 - v1q) cancels the output
    current (x + a2 x^2 + a3 x^3)/r2, so a2 = p2/p1 and a3 = p3/p1. It returns
    v1q, a2 and a3.
    """
    vout = np.asarray(vout, dtype=float)
    out1 = np.asarray(out1, dtype=float)
    if not low < vmid < high:
        raise FitError(f"vmid {vmid} V lies outside the fit span {low} to {high} V")
    inside = (vout >= low - 1e-9) & (vout <= high + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"fewer than 8 points between {low} and {high} V")
    if vout[inside].min() > low + 0.02 or vout[inside].max() < high - 0.02:
        raise FitError(f"the sweep does not span {low} to {high} V")
    x = vout[inside] - vmid
    p3, p2, p1, v1q = np.polyfit(x, out1[inside], 3)
    if p1 >= 0:
        raise FitError("out1 does not fall as vout rises (stage 2 must invert)")
    return v1q, p2 / p1, p3 / p1


def out1_at(vout, out1, level):
    """out1 of the stage at one output level, by linear interpolation."""
    vout = np.asarray(vout, dtype=float)
    out1 = np.asarray(out1, dtype=float)
    if np.any(np.diff(vout) <= 0):
        raise FitError("the transfer's vout must rise")
    if not vout[0] <= level <= vout[-1]:
        raise FitError(f"{level} V lies outside the transfer")
    return float(np.interp(level, vout, out1))


#------------------------------------------------------------------------------
# Stage 1 over the input range
#------------------------------------------------------------------------------

def read_range(path):
    """Levels and gm1 of the stage over its input range."""
    data = columns.read(path, 2, FitError)
    if len(data) < 8:
        raise FitError(f"{path}: too few points ({len(data)})")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: the input levels must rise")
    return data[:, 0], data[:, 1]


def _span(vcm, centre, low, high):
    """The levels of a sweep from low to high, which must hold centre."""
    vcm = np.asarray(vcm, dtype=float)
    if not low <= centre <= high:
        raise FitError(f"the level {centre} V lies outside the fit span {low} to {high} V")
    inside = (vcm >= low - 1e-9) & (vcm <= high + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"fewer than 8 points between {low} and {high} V")
    if vcm[inside].min() > low + 0.01 or vcm[inside].max() < high - 0.01:
        raise FitError(f"the sweep does not span {low} to {high} V")
    return inside


def common_mode_slope(vcm, gm, centre, low, high):
    """kcm, the slope of a line through gm1 over low to high, over gm1 at centre."""
    gm = np.asarray(gm, dtype=float)
    if len(gm) != len(vcm):
        raise FitError("levels and gm1 differ in length")
    inside = _span(vcm, centre, low, high)
    if np.any(gm[inside] <= 0):
        raise FitError("gm1 is not positive over the whole sweep (wrong sign or no bias)")
    slope, value = np.polyfit(np.asarray(vcm, dtype=float)[inside] - centre, gm[inside], 1)
    return slope / value


#------------------------------------------------------------------------------
# Small-signal parameters
#------------------------------------------------------------------------------
# Conductances are read at the sweep's first point and capacitances at a
# frequency well below the block's own poles, where Im(Y)/w is flat.

def conductance(frequency, admittance):
    value = float(np.real(admittance[0]))
    if value <= 0:
        raise FitError(f"output conductance {value:g} S is not positive")
    return value


def capacitance(frequency, admittance, at):
    value = float(np.imag(at_frequency(frequency, admittance, at))) / (2 * math.pi * at)
    return value


def transconductance(frequency, current, drive=1.0):
    """gm from the current drawn into a held output per volt of drive.

    Both stages invert, so a rising drive draws current into the output and
    gm comes out positive.
    """
    value = float(np.real(current[0])) / drive
    if value <= 0:
        raise FitError(f"transconductance {value:g} S is not positive (wrong sign or no bias)")
    return value


def series_branch(frequency, y12, at):
    """Cc and Rz of a series RC from its transfer admittance y12 = -Ys."""
    impedance = -1.0 / at_frequency(frequency, y12, at)
    resistance = float(np.real(impedance))
    reactance = float(np.imag(impedance))
    if reactance >= 0:
        raise FitError("the branch is not capacitive")
    if resistance < 0:
        raise FitError(f"branch resistance {resistance:g} ohm is negative")
    return -1.0 / (2 * math.pi * at * reactance), resistance


def slew_current(sink, source):
    """Tail current steered to each side, the tanh limit of stage 1."""
    if sink >= 0 or source <= 0:
        raise FitError(f"steered currents {sink:g} A and {source:g} A do not have opposite signs")
    return (abs(sink) + source) / 2


#------------------------------------------------------------------------------
# Wiring of the drawn core
#------------------------------------------------------------------------------

CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE value such as 2.5e-15 or 10f."""
    match = NUMBER.match(text)
    if not match:
        raise FitError(f"not a SPICE number: {text!r}")
    mantissa, suffix = match.groups()
    return float(mantissa) * (SCALE[suffix.lower()] if suffix else 1.0)


def wiring(path, cell, out1="out1", vout="vout", aliases=()):
    """Wiring capacitance of `cell` to ground at out1 and vout, and between them.

    Every other net counts as AC ground. Nets in `aliases` count as out1 (the
    Cc plate sits within Rz of out1).
    """
    lines = _subckt_lines(path, cell)
    names = {out1: "out1", vout: "vout"}
    for alias in aliases:
        names[alias] = "out1"

    total = {"c1": 0.0, "c2": 0.0, "cf": 0.0}
    seen = set()
    for line in lines:
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise FitError(f"{path}: capacitor line not understood: {line!r}")
        first, second, value = match.groups()
        value = spice_number(value)
        ends = sorted((names.get(first), names.get(second)), key=str)
        seen.update(net for net in (first, second) if net in names)
        if ends == ["out1", "vout"]:
            total["cf"] += value
        elif ends == ["out1", "out1"] or ends == ["vout", "vout"]:
            continue
        elif "out1" in ends:
            total["c1"] += value
        elif "vout" in ends:
            total["c2"] += value
    for net in (out1, vout):
        if net not in seen:
            raise FitError(f"{path}: no wiring capacitance on {net} in {cell}")
    return total


def _subckt_lines(path, cell):
    lines = []
    inside = False
    for line in _joined(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise FitError(f"{path}: no complete subcircuit {cell}")


def _joined(path):
    """Lines of a netlist with '+' continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as failure:
        raise FitError(f"cannot read {path}: {failure}")
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subckt_ports(path, cell):
    """Port names of `cell`, from its .subckt line."""
    for line in _joined(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise FitError(f"{path}: {cell} has no ports")
            return ports
    raise FitError(f"{path}: no subcircuit {cell}")


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def ugf_error_pct(model, transistors):
    if model <= 0 or transistors <= 0:
        raise FitError(f"unity-gain frequencies {model:g} and {transistors:g} Hz must be positive")
    return 100.0 * abs(model - transistors) / transistors


def sfdr_error_db(model, transistors):
    """|model - transistors|. An oscillating channel gives a negative SFDR, which stands."""
    for name, value in (("model", model), ("transistors", transistors)):
        if not math.isfinite(value):
            raise FitError(f"SFDR of the {name} ({value:g} dB) is not a finite figure")
    return abs(model - transistors)
