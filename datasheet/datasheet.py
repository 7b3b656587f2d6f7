#!/usr/bin/env python3
#==============================================================================
# datasheet.py    capnull datasheet from the last sign-off run
#==============================================================================
"""Every input is required. A missing or unreadable one stops the script with
a message and a non-zero exit, so the datasheet never shows a silent gap.
"""

import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import columns  # noqa: E402
import margin  # noqa: E402
import modelfit  # noqa: E402
import thd  # noqa: E402

TYPICAL       = "tt_1v8_27"
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
HARMONICS     = 9
NOT_MEASURED  = "not measured"

# Rows whose figure compares two sources
SOURCE_NOTES = {
    "model_ugf":        "model against extracted",
    "model_sfdr_error": "model against extracted",
}

PORTS = {
    "capnull": {
        "vdd":  ("supply", "Supply, 1.7 to 1.9 V"),
        "vss":  ("supply", "Ground"),
        "en":    ("input", "Enable, 1.8 V CMOS, high to run"),
        "vin":   ("input", "Divided rail, 0.15 to 0.70 V"),
        "vout":  ("output", "To the ADC track switch and its 2 pF, 0.3 to 1.4 V"),
        "ready": ("output", "1.8 V CMOS, high once wake-up is complete"),
    },
    "capnull_core": {
        "vdd":  ("supply", "Supply"),
        "vss":  ("supply", "Ground"),
        "en":   ("input", "Enable, resets the Rz-ready interlock while low"),
        "inp":  ("input", "Non-inverting input, vin in the channel"),
        "inn":  ("input", "Inverting input, the divider tap fb in the channel"),
        "pb":   ("input", "PMOS bias from capnull_bias"),
        "nb":   ("input", "NMOS bias from capnull_bias"),
        "vout": ("output", "Amplifier output"),
        "rzok": ("output", "Rz-ready interlock, high once stage 1 may run"),
        "vok":  ("input", "Supply monitor from capnull_bias, low releases the interlock"),
    },
}

LAYOUT_CELLS = ["capnull", "capnull_core", "capnull_bias", "capnull_divider", "capnull_ready",
                "capnull_enable"]

# Drawn blocks, each with its own configuration and run
BLOCKS = ["capnull_core", "capnull_bias", "capnull_divider", "capnull_ready", "capnull_enable",
          "capnull_macro"]
LEF_PIN = re.compile(r"^\s*PIN\s+(\S+)")
LEF_LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;")
LEF_RECT = re.compile(r"^\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;")
LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")

STATES = [
    ["Disabled", "low", "off, pb at vdd and nb at vss, start-up held off", "reset", "held low (10 mV at most)", "low"],
    ["Waking", "high", "bias starting, stage 1 held off", "released", "held low (0.1 V at most)", "low"],
    ["Settling", "high", "running", "tripped, delay counting", "moving to 2 vin", "low"],
    ["Enabled", "high", "running", "tripped, delay elapsed", "2 vin", "high"],
    ["Brown-out", "high, vdd below the monitor's threshold", "stage 1 off", "released", "held low (0.1 V at most)", "low"],
]

UNITS = {
    "gm1": "S", "gm6": "S", "r1": "Ohm", "r2": "Ohm", "rz": "Ohm", "c1": "F", "c2": "F",
    "cc": "F", "cf": "F", "isl": "A", "iq": "A", "vmid": "V", "v1q": "V", "a2": "1/V", "a3": "1/V^2",
    "kcm": "1/V", "vicm": "V",
}


class DatasheetError(Exception):
    pass


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def require(path, what):
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing ({what})")
    return path


def read_config(path):
    """Spec rows and corner names of a configuration and its includes, rows tagged with their file."""
    path = require(path, "sign-off configuration")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")

    rows, corners = [], []
    include = config.get("include")
    for name in [include] if isinstance(include, str) else (include or []):
        included_rows, included_corners = read_config(ROOT / name)
        rows += included_rows
        corners += included_corners
    for spec in config.get("spec", []):
        rows.append(dict(spec, origin=path.name))
    corners += [corner["name"] for corner in config.get("corner", [])]
    return rows, corners


def read_table(path):
    """Rows of a sign-off table.md as dicts keyed by its header."""
    lines = require(path, "sign-off table").read_text().splitlines()
    body = [(number, line) for number, line in enumerate(lines, 1) if line.startswith("|")]
    if len(body) < 3:
        raise DatasheetError(f"{path}: no table rows")

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    header = cells(body[0][1])
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: unexpected header {header}")

    rows = []
    for number, line in body[2:]:
        fields = cells(line)
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: expected {len(header)} cells, found {len(fields)}")
        rows.append(dict(zip(header, fields)))
    return rows


def read_csv(path, header):
    """(line number, fields) of each record of a CSV file with exactly `header`."""
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(header):
            raise DatasheetError(f"{path}:{number}: expected {len(header)} fields, found {len(record)}")
    return list(enumerate(records[1:], 2))


def read_values(path):
    """(row, where, value, unit, netlist) of a sign-off values.csv."""
    path = require(path, "sign-off values")
    values = []
    for number, record in read_csv(path, VALUES_HEADER):
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number")
        if not math.isfinite(value) or not row or not where or not netlist:
            raise DatasheetError(f"{path}:{number}: incomplete record {record}")
        values.append((row, where, value, unit, netlist))
    return values


def read_json(path, what):
    path = require(path, what)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def run_date(run):
    """The date in report.json, or else the day table.md was written."""
    report = read_json(run / "report.json", "sign-off report")
    if isinstance(report.get("date"), str) and report["date"]:
        return report["date"][:10]
    table = require(run / "spec" / "table.md", "sign-off table")
    stamp = datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def read_ports(cell):
    try:
        return modelfit.subckt_ports(require(ROOT / "spice" / f"{cell}.spice", "schematic"), cell)
    except modelfit.FitError as error:
        raise DatasheetError(str(error))


#------------------------------------------------------------------------------
# Figures of a row
#------------------------------------------------------------------------------

def read_lef(path):
    """Size and pin shapes of a LEF macro: ((width, height), {pin: [(layer, rect)]})."""
    require(path, "LEF abstract of make layout")
    size, pins, pin, layer = None, {}, None, None
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip().startswith("OBS"):
            pin = None
            continue
        match = LEF_SIZE.match(line)
        if match:
            size = (float(match.group(1)), float(match.group(2)))
            continue
        match = LEF_PIN.match(line)
        if match:
            pin = match.group(1)
            pins[pin] = []
            continue
        match = LEF_LAYER.match(line)
        if match:
            layer = match.group(1)
            continue
        if line.strip().startswith("RECT"):
            match = LEF_RECT.match(line)
            if not match:
                raise DatasheetError(f"{path}:{number_}: unreadable RECT")
            if pin is not None:
                pins[pin].append((layer, tuple(float(group) for group in match.groups())))
    if size is None:
        raise DatasheetError(f"{path}: no SIZE")
    empty = [name for name, shapes in pins.items() if not shapes]
    if not pins or empty:
        raise DatasheetError(f"{path}: pins without shapes: {', '.join(empty) or 'no pins'}")
    return size, pins


def pin_edge(rect, size):
    """The cell edges that a pin rectangle touches."""
    left, bottom, right, top = rect
    width, height = size
    edges = [edge for edge, touches in (("left", left <= 1e-6), ("bottom", bottom <= 1e-6),
                                        ("right", right >= width - 1e-6), ("top", top >= height - 1e-6))
             if touches]
    return ", ".join(edges) or "inside"


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def at_points(where):
    """The name=value pairs of a where, as a dict of strings."""
    return dict(word.split("=", 1) for word in where.replace(",", " ").split() if "=" in word)


def folder_of(where):
    return where.replace(" ", "_").replace("=", "_")


def margin_to_limit(value, low, high):
    if low is None and high is None:
        raise DatasheetError("row has no limit")
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst_point(points, low, high):
    """(value, where) nearest its limit, or None for no points."""
    if not points:
        return None
    return min(points, key=lambda point: margin_to_limit(point[0], low, high))


def typical_point(points, low, high):
    return worst_point([point for point in points if corner_of(point[1]) == TYPICAL], low, high)


def points_of(values, row):
    return [(value, where) for name, where, value, _, _ in values if name == row]


def source_of(spec, values, run):
    """extracted, schematic or model, from the netlist column of the row's figures."""
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return SOURCE_NOTES.get(spec["name"], "model")

    netlists = {netlist for name, _, _, _, netlist in values if name == spec["name"]}
    if not netlists:
        return "none"

    tags = set()
    for netlist in netlists:
        if netlist == "schematic":
            tags.add("schematic")
        elif netlist in ("extracted", "layout"):
            tags.add("extracted")
        elif netlist == "configured":
            tags.add(configured_source(run / "spec" / bench))
        else:
            raise DatasheetError(f"row {spec['name']}: unknown netlist {netlist!r}")
    return "schematic" if "schematic" in tags else "extracted"


def configured_source(bench_folder):
    """Source of a bench run on the configured netlists, read from one of its run folders.

    The configured netlists are the extracted drawn cells, but a deck can still
    include a block's schematic by itself, or simulate no capnull block at all.
    """
    runs = sorted(folder for folder in pathlib.Path(bench_folder).glob("*")
                  if (folder / "cells.spice").exists() and (folder / "run.sp").exists())
    if not runs:
        raise DatasheetError(f"{bench_folder}: no run folder with cells.spice and run.sp")
    folder = runs[0]

    extracted, schematic = set(), set()
    for line in (folder / "cells.spice").read_text().splitlines():
        if line.startswith("* ") and not line.startswith("* The cells of"):
            name = line[2:].split(",")[0].strip()
            (extracted if "extracted" in line else schematic).add(name)

    # Blocks that the deck defines itself, outside cells.spice
    block, devices = None, False
    for line in (folder / "run.sp").read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            block, devices = words[1], False
        elif words[0] == ".ends":
            if block and block.startswith("capnull") and devices:
                schematic.add(block)
            block = None
        elif block and "sky130_fd_pr__" in line:
            devices = True

    return "extracted" if extracted and not schematic else "schematic"


#------------------------------------------------------------------------------
# Records
#------------------------------------------------------------------------------

def spectrum(values, cycles, harmonics=HARMONICS):
    """Bin numbers, levels in dBc and (order, bin, dBc) of each harmonic of a coherent record."""
    try:
        amplitude, fundamental = thd.lines(values, cycles)
    except thd.ThdError as error:
        raise DatasheetError(str(error))
    level = 20 * np.log10(np.maximum(amplitude, 1e-30) / fundamental)
    marks = []
    for order in range(2, harmonics + 1):
        index = thd.harmonic_bin(order, cycles, len(values))
        marks.append((order, index, float(level[index])))
    return np.arange(len(level)), level, marks


def read_record(path, fin):
    try:
        times, values = thd.load(path)
        values, cycles = thd.coherent_record(times, values, fin)
    except thd.ThdError as error:
        raise DatasheetError(str(error))
    return values, cycles


def read_loop(path):
    try:
        frequency, gain = margin.load(path)
        pm, ugf = margin.margins(frequency, gain)
    except margin.MarginError as error:
        raise DatasheetError(str(error))
    return frequency, gain, pm, ugf


def read_step(path):
    """Time and the two probes of settle_step.dat, with one time column or one a probe."""
    require(path, "step record of the settle bench")
    for width in (3, 4):
        try:
            data = columns.read(path, width, DatasheetError)
        except DatasheetError as error:
            last = error
            continue
        return data[:, 0], data[:, 1], data[:, -1]
    raise last


def final_value(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise DatasheetError(f"step record holds no point from {start:g} to {stop:g} s")
    return float(np.mean(values[inside]))


def read_sweeps(folder):
    path = pathlib.Path(folder) / "summary.csv"
    if not path.exists():
        raise DatasheetError(f"{path}: missing, run `make sweeps` first")
    return read_sweeps_file(path)


def read_sweeps_file(path):
    expected = ["corner", "vpp_v", "fin_hz", "points", "thd_db", "sfdr_db", "gain",
                "gain_error_pct", "inl_mv", "status", "run"]
    rows = []
    for number, record in read_csv(path, expected):
        row = dict(zip(expected, record))
        if not row["status"]:
            raise DatasheetError(f"{path}:{number}: no status")
        failed = row["status"].startswith("failed")
        for key in expected[1:-2]:
            # A corner whose sweep failed keeps its row, with no figures
            if failed and not row[key] and key not in ("vpp_v", "fin_hz", "points"):
                row[key] = None
                continue
            try:
                row[key] = float(row[key])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {key} {row[key]!r} is not a number")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no sweep rows")
    return rows


def read_model_parameters(folder):
    """Parameters of each corner folder that holds a model_params.json."""
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing (run folders of the model bench)")
    found = {}
    for corner_folder in sorted(path for path in folder.iterdir() if path.is_dir()):
        path = corner_folder / "model_params.json"
        if not path.exists():
            continue
        parameters = read_json(path, "model parameters")
        if not isinstance(parameters, dict):
            raise DatasheetError(f"{path}: not a JSON object")
        numbers = {}
        for name, value in parameters.items():
            # The follower cards and the bench's figures are not parameters
            if name in ("corner", "followers", "channel", "sfdr_db", "ugf_error_pct"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path}: {name} is not a number")
            numbers[name] = float(value)
        found[str(parameters.get("corner", corner_folder.name))] = numbers
    if not found:
        raise DatasheetError(f"{folder}: no corner holds model_params.json")
    return found


def read_model_followers(folder):
    """Model and transistor follower UGF of each corner, by follower level."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob("*/model_params.json")):
        report = read_json(path, "model parameters")
        followers = report.get("followers") if isinstance(report, dict) else None
        if not isinstance(followers, dict) or not followers:
            raise DatasheetError(f"{path}: no follower figures")
        rows = {}
        for level, card in followers.items():
            try:
                rows[float(level)] = (float(card["ugf_model"]), float(card["ugf_transistors"]))
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: follower {level} lacks its two UGF figures")
        found[str(report.get("corner", path.parent.name))] = rows
    return found


def read_model_channel(folder):
    """SFDR of the model and of the transistors in the channel, by corner. A
    corner whose comparison was not run keeps None for the transistors."""
    found = {}
    for path in sorted(pathlib.Path(folder).glob("*/model_params.json")):
        report = read_json(path, "model parameters")
        channel = report.get("channel") if isinstance(report, dict) else None
        if not isinstance(channel, dict) or "sfdr_model_db" not in channel:
            raise DatasheetError(f"{path}: no channel SFDR of the model")
        try:
            model = float(channel["sfdr_model_db"])
            transistors = channel.get("sfdr_transistors_db")
            transistors = None if transistors is None else float(transistors)
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: channel SFDR is not a number")
        found[str(report.get("corner", path.parent.name))] = (model, transistors)
    return found


#------------------------------------------------------------------------------
# Text
#------------------------------------------------------------------------------

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.5g}"


def where_text(where):
    return where


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def characteristic_rows(specs, table_rows, values, run, extra_names=()):
    """One datasheet line for each table row, in the table's order."""
    by_about = {spec["about"]: spec for spec in specs}
    lines = []
    for entry in table_rows:
        spec = by_about.get(entry["Row"])
        if spec is None:
            raise DatasheetError(f"table row {entry['Row']!r} is in no configuration")
        # The worst figure and its point are the sign-off's own, from its table
        low, high = spec.get("min"), spec.get("max")
        typical = typical_point(points_of(values, spec["name"]), low, high)
        if not entry["Worst"]:
            typical_text = worst_text = NOT_MEASURED
            at_text = ""
        else:
            typical_text = number(typical[0]) if typical else f"not run at {TYPICAL}"
            worst_text = entry["Worst"]
            at_text = where_text(entry["Where"])
        lines.append({
            "name": spec["name"],
            "origin": spec["origin"],
            "cells": [entry["Row"], entry["Limit"], entry["Unit"], typical_text, worst_text,
                      at_text, source_of(spec, values, run), entry["Status"]],
        })
    return lines


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def relative(path, start):
    return os.path.relpath(path, start)


#------------------------------------------------------------------------------
# Datasheet
#------------------------------------------------------------------------------

DESCRIPTION = """\
capnull is the telemetry driver of a power-management chip. It is a non-inverting amplifier
with a gain of 2 that takes a divided rail of 0.15 to 0.70 V to the 2 pF sampling capacitor of
the housekeeping ADC, which it drives over 0.3 to 1.4 V. It is built in SKY130 from nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1, and runs from a 1.7 to 1.9 V supply over -40 to 105 C.

The amplifier is a two-stage Miller design. A folded-cascode stage with a PMOS input pair drives
an NMOS common-source second stage, and a res_high_po divider closes the gain-of-2 loop. The
right-half-plane zero of the Miller capacitor Cc is cancelled by a nulling resistor Rz in series
with it. Rz is a triode nfet whose gate is driven from a scaled replica of stage 2, so Rz tracks
1/gm6 over process, supply and temperature. A constant-gm bias with its own start-up branch
feeds both stages."""


class Sheet:
    def __init__(self, args):
        self.args = args
        self.out = pathlib.Path(args.out)
        self.figures = pathlib.Path(args.figures)
        self.run = pathlib.Path(args.run)
        self.block_folder = pathlib.Path(args.blocks)
        self.sweeps = pathlib.Path(args.sweeps)
        self.model = pathlib.Path(args.model) if args.model else self.run / "spec" / "model"
        self.figure_count = 0
        self.parts = []

    def link(self, path):
        return relative(path, self.out.parent)

    def figure(self, path, caption):
        self.figure_count += 1
        self.parts.append(f"![Figure {self.figure_count}]({self.link(path)})\n\n"
                          f"*Figure {self.figure_count}. {caption}*\n")

    def text(self, paragraph):
        self.parts.append(paragraph + "\n")

    #--------------------------------------------------------------------------
    # Inputs, all read before anything is written
    #--------------------------------------------------------------------------

    def load(self):
        spec = self.run / "spec"
        self.table = read_table(spec / "table.md")
        self.values = read_values(spec / "values.csv")
        self.date = run_date(self.run)
        self.specs, self.corners = read_config(ROOT / self.args.config)

        self.blocks = []
        for name in BLOCKS:
            run = self.block_folder / name
            specs, corners = read_config(ROOT / "signoff" / f"{name}.toml")
            self.blocks.append({
                "name": name, "run": run, "specs": specs, "corners": corners,
                "table": read_table(run / "spec" / "table.md"),
                "values": read_values(run / "spec" / "values.csv"),
                "date": run_date(run),
                "report": read_json(run / "report.json", f"sign-off report of {name}"),
            })
        self.lef_size, self.lef_pins = read_lef(ROOT / self.args.lef)

        self.sweep_rows = read_sweeps(self.sweeps)
        for name in ["linearity.png"] + [f"spectrum_{row['corner']}.png" for row in self.sweep_rows]:
            require(self.sweeps / name, "figure of make sweeps")
        self.parameters = read_model_parameters(self.model)
        self.followers = read_model_followers(self.model)
        self.channel_sfdr = read_model_channel(self.model)

        for cell in LAYOUT_CELLS:
            require(ROOT / "doc" / f"{cell}_layout.png", "layout picture of make pictures")
        require(ROOT / "doc" / "datasheet" / "wake_up.png", "wake-up figure of make wakeup")
        require(ROOT / "doc" / "datasheet" / "dip.png", "dip figure of make dipfigure")

    def run_name(self, run):
        try:
            return str(run.resolve().relative_to(ROOT))
        except ValueError:
            return str(run)

    def command(self, config):
        return f"`signoff run {config}`"

    #--------------------------------------------------------------------------
    # Sections
    #--------------------------------------------------------------------------

    def header(self):
        self.text("# capnull Datasheet")
        dates = sorted({block["date"] for block in self.blocks})
        self.text(f"*Generated by datasheet/datasheet.py (`make datasheet`) from the sign-off run "
                  f"in {self.run_name(self.run)} of {self.date} and the drawn blocks' runs in "
                  f"{self.run_name(self.block_folder)} of {listing(dates)}. Do not edit by hand.*")

    def description(self):
        self.text("## 1 Description")
        self.text(DESCRIPTION)

    def block_diagram(self, figures):
        self.text("## 2 Block Diagram")
        self.text("The channel holds its own constant-gm bias, the amplifier core and the feedback "
                  "divider. The core contains stage 1, stage 2 and the compensation, and is drawn as "
                  "one cell.")
        path = self.figures / "block_diagram.png"
        figures.block_diagram(path)
        self.figure(path, "Blocks of the channel capnull, drawn by datasheet/figures.py after "
                          "the netlists in spice/. Not from a simulation.")

    def pins(self):
        self.text("## 3 Pins")
        for cell, intro in (("capnull", "The channel capnull has the pins below, in port order."),
                            ("capnull_core", "The drawn core capnull_core has the ports below, "
                                             "in port order.")):
            ports = read_ports(cell)
            if set(ports) != set(PORTS[cell]):
                raise DatasheetError(f"spice/{cell}.spice: ports {ports} differ from the datasheet's "
                                     f"{list(PORTS[cell])}")
            self.text(intro)
            self.text(table(["Pin", "Type", "Description"],
                            [[f"`{port}`", *PORTS[cell][port]] for port in ports]))

        width, height = self.lef_size
        self.text(f"The macro capnull is {width:.2f} by {height:.2f} um. Its pins sit on metal at the "
                  f"cell's edge, as its LEF abstract (build/lef/capnull.lef, written by "
                  f"layout/capnull.py) gives them. The table gives each pin's first shape, in um from "
                  f"the cell's lower left corner.")
        rows = []
        for pin, shapes in self.lef_pins.items():
            layer, rect = shapes[0]
            rows.append([f"`{pin}`", layer, pin_edge(rect, self.lef_size),
                         f"{(rect[0] + rect[2]) / 2:.2f}", f"{(rect[1] + rect[3]) / 2:.2f}",
                         f"{rect[2] - rect[0]:.2f} x {rect[3] - rect[1]:.2f}", str(len(shapes))])
        self.text(table(["Pin", "Layer", "Edge", "x (um)", "y (um)", "Size (um)", "Shapes"], rows))

    def states(self):
        self.text("## 4 Operating States")
        self.text("en starts and stops the channel, and ready tells the ADC that wake-up is complete. "
                  "The table gives the channel's states.")
        self.text(table(["State", "en", "Bias and stages", "Interlock", "vout", "ready"], STATES))
        self.text("A disable of 1 ns or longer on en is stretched inside the channel to a full "
                  "reset, so every wake is an ordinary one. A shorter pulse still resets the "
                  "channel, but ready can rise again briefly before it falls. The output hold lets go "
                  "at the interlock's trip, and ready rises one delay later, once vout has settled. "
                  "ready means wake-up complete: an input step, a supply droop or the ADC's own kick "
                  "moves vout while ready stays high. A supply monitor in the bias block compares "
                  "0.49 of the supply with a reference Vgs. Below its threshold, 1.51 to 1.53 V on a "
                  "slow fall at the sign-off corners and earlier in a fast one, ready falls at once "
                  "and the interlock releases, so stage 1 stops and vout is held low. Once the supply "
                  "is back above the release, about 35 mV higher, the channel wakes as after en, and "
                  "ready rises a full delay later. This is shown for dips to 1.3 and 1.45 V with "
                  "100 ns edges (section 7.5).")

    def characteristics(self):
        self.text("## 5 Electrical Characteristics")
        self.text(f"Every row of {self.command(self.args.config)} of {self.date} is listed, with "
                  f"the corners {listing(self.corners)} unless a row names its own. The typical figure is the worst over the row's points at "
                  f"{TYPICAL}, and the worst figure is the one nearest its limit over every corner, "
                  f"point and sample. The status is the sign-off's own.")
        self.text("The source is extracted when every capnull block in the bench is simulated "
                  "from its extracted layout. It is schematic when a block is a schematic, or when the "
                  "bench simulates no capnull block, as for the ADC switch rows, which judge the "
                  "benches' own load. Model rows come from the Verilog-A model, and model_ugf and "
                  "model_sfdr_error compare the model with the extracted transistors.")

        header = ["Parameter", "Limit", "Unit", f"Typical ({TYPICAL})", "Worst", "At", "Source",
                  "Status"]
        lines = characteristic_rows(self.specs, self.table, self.values, self.run)
        limits_file = pathlib.Path(self.args.config).with_suffix("").name + ".limits.toml"
        own = [line for line in lines if line["origin"] == limits_file]
        project = [line for line in lines if line["origin"] != limits_file]
        self.text("### 5.1 Rows of the Specification")
        self.text("The table gives the rows that the specification sets.")
        self.text(table(header, [line["cells"] for line in own]))
        self.text("### 5.2 Rows of the Project")
        self.text("The table gives the project's own rows, with mismatch runs at the corners they "
                  "name and the ADC switch rows, which gate nothing.")
        self.text(table(header, [line["cells"] for line in project]))
        self.text("### 5.3 Drawn Blocks")
        self.text("Each drawn block has its own configuration, which passes DRC, LVS and extraction "
                  "and simulates the block alone at tt_1v8_27 and two extreme corners. The macro's "
                  "configuration does the same for the whole channel, with its LEF abstract, and "
                  "reads the gain-of-2 loop inside the drawn macro. The table gives each one's row.")
        rows = []
        for block in self.blocks:
            for line in characteristic_rows(block["specs"], block["table"], block["values"], block["run"]):
                rows.append([f"{block['name']}: {line['cells'][0]}", *line["cells"][1:6],
                             f"{self.command('signoff/' + block['name'] + '.toml')} of {block['date']}",
                             line["cells"][7]])
        self.text(table(header[:6] + ["Run", "Status"], rows))
        self.lines = lines

        value, where = self.worst_where("track_time")
        self.text("### 5.4 ADC Track Time")
        self.text(f"When the ADC's bootstrapped switch closes onto its 2 pF left at the other end of "
                  f"the range by another channel (1.4 V before 0.3 V out, and 0 V before 1.4 V out), "
                  f"the capacitor is within 1 mV of its final value {number(value)} ns later at worst "
                  f"({where_text(where)}). The ADC should therefore track for at least that long after "
                  f"switching channels. Row track_time of {self.command(self.args.config)} of "
                  f"{self.date}, {self.source('track_time')}.")

    def model_parameters(self):
        self.text("## 6 Model Parameters")
        corners = [corner for corner in self.corners if corner in self.parameters]
        corners += [corner for corner in self.parameters if corner not in corners]
        absent = [corner for corner in self.corners if corner not in self.parameters]
        names = sorted({name for values in self.parameters.values() for name in values})
        self.text(f"The Verilog-A model takes its parameters from block simulations at each "
                  f"corner, written to {self.run_name(self.model)}/CORNER/model_params.json. "
                  f"The table gives them in SI units.")
        rows = []
        for name in names:
            rows.append([name, UNITS.get(name, "")]
                        + [f"{self.parameters[corner][name]:.4g}" if name in self.parameters[corner]
                           else "absent" for corner in corners])
        self.text(table(["Parameter", "Unit", *corners], rows))
        if absent:
            self.text("No model parameters were found at " + ", ".join(absent) + ".")

        self.text("The model bench also takes a card at each follower level, and compares the "
                  "follower's unity-gain frequency into 2.5 pF with that of the extracted "
                  "transistors in the same run. The table gives both, and the error that the "
                  "model_ugf row judges.")
        rows = []
        for corner in corners:
            for level, (model, transistors) in sorted(self.followers.get(corner, {}).items()):
                rows.append([corner, f"{level:g}", f"{model / 1e6:.2f}", f"{transistors / 1e6:.2f}",
                             f"{100 * abs(model - transistors) / transistors:.2f}"])
        self.text(table(["Corner", "vcm (V)", "Model UGF (MHz)", "Transistor UGF (MHz)", "Error (%)"],
                        rows))

        self.text("The same run takes the SFDR of the channel at 1.1 Vpp and 100 kHz from 0.3 to "
                  "1.4 V out, once with the model and once with the extracted transistors, each the "
                  "worse of vout and the capacitor. The table gives both, and the difference that "
                  "the model_sfdr_error row judges.")
        rows = []
        for corner in corners:
            if corner not in self.channel_sfdr:
                continue
            model, transistors = self.channel_sfdr[corner]
            if transistors is None:
                rows.append([corner, f"{model:.2f}", "not run", "not measured"])
            else:
                rows.append([corner, f"{model:.2f}", f"{transistors:.2f}", f"{abs(model - transistors):.2f}"])
        self.text(table(["Corner", "Model SFDR (dB)", "Transistor SFDR (dB)", "Difference (dB)"], rows))

    def typical_curves(self, figures):
        self.text("## 7 Typical Curves")
        self.loop_curve(figures)
        self.thd_curve(figures)
        self.step_curve(figures)
        self.wake_curve()
        self.dip_curve()
        self.model_curves()
        self.layout_pictures()

    def source(self, name):
        for line in self.lines:
            if line["name"] == name:
                return line["cells"][6]
        raise DatasheetError(f"row {name} is not in the table")

    def spec(self, name):
        for spec in self.specs:
            if spec["name"] == name:
                return spec
        raise DatasheetError(f"row {name} is in no configuration")

    def worst_where(self, name):
        about = self.spec(name)["about"]
        for entry in self.table:
            if entry["Row"] == about:
                if not entry["Worst"]:
                    raise DatasheetError(f"row {name} has no figure in table.md")
                return float(entry["Worst"]), entry["Where"]
        raise DatasheetError(f"row {name} is not in table.md")

    def loop_curve(self, figures):
        value, where = self.worst_where("phase_margin")
        path = require(self.run / "spec" / "loopgain" / folder_of(where) / "loop.dat",
                       "loop gain record")
        frequency, gain, pm, ugf = read_loop(path)
        self.text("### 7.1 Follower Loop Gain")
        self.text(f"The loop gain of the core as a unity-gain follower into 2.5 pF is shown at the "
                  f"corner and common-mode voltage of the lowest phase margin ({number(value)} deg).")
        out = self.figures / "loop_gain.png"
        figures.loop_gain(out, frequency, gain, pm, ugf, f"Loop gain, {where_text(where)}")
        self.figure(out, f"Loop gain magnitude and phase, UGF {ugf / 1e6:.1f} MHz and PM "
                         f"{pm:.1f} deg. Run {self.command(self.args.config)} of {self.date}, "
                         f"bench loopgain at {where_text(where)}, {self.source('phase_margin')}.")

    def thd_curve(self, figures):
        value, where = self.worst_where("thd")
        at = at_points(where)
        if "fin" not in at:
            raise DatasheetError(f"thd point {where!r} names no fin")
        fin = float(at["fin"])
        path = require(self.run / "spec" / "thd" / folder_of(where) / "thd_vout.dat",
                       "THD record")
        samples, cycles = read_record(path, fin)
        bins, level, marks = spectrum(samples, cycles)
        frequency = bins * fin / cycles
        harmonics = [(order, index * fin / cycles, dbc) for order, index, dbc in marks]

        self.text("### 7.2 Distortion")
        self.text(f"The spectrum of vout is shown at the corner of the highest THD "
                  f"({number(value)} dB, the worse of vout and the capacitor). The record is "
                  f"coherent, {cycles} periods in {len(samples)} points, so no window is applied.")
        out = self.figures / "thd_spectrum.png"
        figures.spectrum(out, frequency, level, harmonics, f"vout spectrum, {where_text(where)}")
        worst_harmonic = max(harmonics, key=lambda mark: mark[2])
        self.figure(out, f"Spectrum of vout in dBc, harmonics 2 to {HARMONICS} marked, the "
                         f"highest H{worst_harmonic[0]} at {worst_harmonic[2]:.1f} dBc. Run "
                         f"{self.command(self.args.config)} of {self.date}, bench thd at "
                         f"{where_text(where)}, {self.source('thd')}.")

    def step_curve(self, figures):
        value, where = self.worst_where("settling")
        at = at_points(where)
        if "vstep" not in at:
            raise DatasheetError(f"settling point {where!r} names no vstep")
        band = 1e-3 * float(at["vstep"])
        path = self.run / "spec" / "settle" / folder_of(where) / "settle_step.dat"
        time, vout, cap = read_step(path)

        # Final values over the last 0.5 us of each step, as the bench takes them
        edges = []
        for edge, start, stop in (("rising", 20e-6, 25e-6), ("falling", 25e-6, 30e-6)):
            for probe, values, style in (("vout", vout, "-"), ("capacitor", cap, "--")):
                final = final_value(time, values, stop - 0.5e-6, stop)
                edges.append((f"{probe}, {edge}", values, start, stop, final, style))

        self.text("### 7.3 Step Response")
        self.text(f"The 0.5 V output step is shown at the corner of the slowest settling "
                  f"({number(value)} ns to 0.1%). The input rises at 20 us and falls at 25 us, and "
                  f"the lower plot gives each probe's error against its final value.")
        out = self.figures / "settle_step.png"
        figures.step(out, time, vout, cap, edges, band, f"0.5 V step, {where_text(where)}")
        self.figure(out, f"Output and sampling capacitor, record linearized at 5 ns. Run "
                         f"{self.command(self.args.config)} of {self.date}, bench settle at "
                         f"{where_text(where)}, {self.source('settling')}.")

    def model_curves(self):
        self.text("### 7.6 Model Linearity")
        self.text("The model's sweeps are written by `make sweeps`, whose runs are too long for the "
                  "sign-off. The table gives one line for each corner. The model's distortion "
                  "comes from stage 2's curve (a2, a3), gm1's change with the input common mode "
                  "(kcm) and the tanh of stage 1. The model_sfdr_error row compares its SFDR with "
                  "the transistors', and the THD row stays on the transistors.")
        self.text(table(["Corner", "Vpp (V)", "fin (Hz)", "Points", "THD (dB)", "SFDR (dB)", "Gain",
                         "Gain error (%)", "INL (mV)", "Status"],
                        [[row["corner"], number(row["vpp_v"]), number(row["fin_hz"]),
                          f"{row['points']:.0f}", number(row["thd_db"]), number(row["sfdr_db"]),
                          number(row["gain"]), number(row["gain_error_pct"]),
                          number(row["inl_mv"]), row["status"]] for row in self.sweep_rows]))
        runs = sorted({row["run"] for row in self.sweep_rows})
        self.figure(self.sweeps / "linearity.png",
                    f"Linearity of the model over the output range. Run `make sweeps` "
                    f"({'; '.join(runs)}), model.")
        for row in self.sweep_rows:
            self.figure(self.sweeps / f"spectrum_{row['corner']}.png",
                        f"Spectrum of the model at {row['corner']}, {number(row['vpp_v'])} Vpp, "
                        f"{number(row['fin_hz'])} Hz, {row['points']:.0f} points. Run `make sweeps` "
                        f"({row['run']}), model.")

    def wake_curve(self):
        self.text("### 7.4 Wake-up")
        self.text("The wake-up is shown at the corner of the highest output overshoot, after a 20 us "
                  "disable at vin 0.70 V. The hold keeps vout low until the interlock trips, the loop "
                  "then settles while the ready delay counts, and ready rises with vout final.")
        self.figure(ROOT / "doc" / "datasheet" / "wake_up.png",
                    "en, ready and vout from en rising, ff_1v9_m40, vin 0.70 V. Run `make wakeup` "
                    "(datasheet/wake_figure.py, one wake bench run under signoff sim with its record "
                    "switched on), with the blocks that signoff/capnull.toml lists drawn as extracted.")

    def dip_curve(self):
        value, where = self.worst_where("ready_dip")
        self.text("### 7.5 Supply Dip")
        self.text(f"In a supply dip below the range ready falls before vout leaves its value. The "
                  f"largest error of vout while ready is high is {number(value)} mV "
                  f"({where_text(where)}), row ready_dip of {self.command(self.args.config)} of "
                  f"{self.date}, {self.source('ready_dip')}. The figure shows a dip at the corner "
                  f"whose supply falls fastest.")
        self.figure(ROOT / "doc" / "datasheet" / "dip.png",
                    "Supply, ready and vout through a dip from 1.9 to 1.3 V with 100 ns edges, "
                    "ff_1v9_m40, vin 0.15 V. Run `make dipfigure` (datasheet/dip_figure.py, one dip "
                    "bench run under signoff sim with its record switched on), with the blocks that "
                    "signoff/capnull.toml lists drawn as extracted.")

    def layout_pictures(self):
        self.text("### 7.7 Layout")
        self.text("The pictures show the macro and each drawn block as written by `make layout` and "
                  "rendered by `make pictures`. Each passes DRC and LVS in its own configuration.")
        for cell in LAYOUT_CELLS:
            self.figure(ROOT / "doc" / f"{cell}_layout.png",
                        f"Layout of {cell}, rendered from build/gds/{cell}.gds by "
                        f"layout/plot_layout.py. A picture of the layout, not of a simulation.")

    def area(self):
        self.text("## 8 Area")
        rows, blocks_area, macro = [], 0.0, None
        for block in self.blocks:
            figures = block["report"].get("figures", {})
            cells = [key[:-len(".area_um2")] for key in figures if key.endswith(".area_um2")]
            if not cells:
                raise DatasheetError(f"{block['run']}/report.json: no area_um2 figure")
            for cell in cells:
                area, wiring = figures[f"{cell}.area_um2"], figures.get(f"{cell}.wiring_fF")
                if wiring is None:
                    raise DatasheetError(f"{block['run']}/report.json: no wiring_fF of {cell}")
                if any(row[0] == cell for row in rows):
                    continue
                rows.append([cell, f"{area:.0f}", f"{wiring:.0f}", f"signoff/{block['name']}.toml of {block['date']}"])
                if cell == "capnull":
                    macro = area
                else:
                    blocks_area += area
        if macro is None:
            raise DatasheetError("no area of the macro capnull")
        self.text("Area is reported and not bound by the specification. The table gives the area "
                  "and the extracted wiring capacitance of the macro and of each drawn block, from "
                  "LVS and extraction in each block's own configuration.")
        self.text(table(["Cell", "Area (um2)", "Wiring capacitance (fF)", "Run"], rows))
        self.text(f"The macro takes {macro:.0f} um2, {macro / blocks_area:.2f} times the "
                  f"{blocks_area:.0f} um2 of its blocks, the rest being its supply rings, the "
                  f"routing between the blocks and the gaps that the wells need.")

    #--------------------------------------------------------------------------

    def write(self):
        self.load()
        import figures  # matplotlib only where a figure is drawn

        self.figures.mkdir(parents=True, exist_ok=True)
        self.header()
        self.description()
        self.block_diagram(figures)
        self.pins()
        self.states()
        self.characteristics()
        self.model_parameters()
        self.typical_curves(figures)
        self.area()

        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.out.write_text("\n".join(self.parts))


def main(argv):
    parser = argparse.ArgumentParser(description="Write the capnull datasheet from the last sign-off run.")
    parser.add_argument("--run", default="build/signoff/capnull")
    parser.add_argument("--blocks", default="build/signoff", help="folder of the drawn blocks' runs")
    parser.add_argument("--lef", default="build/lef/capnull.lef")
    parser.add_argument("--sweeps", default="doc/sweeps")
    parser.add_argument("--model", default=None, help="model bench run folders (default RUN/spec/model)")
    parser.add_argument("--config", default="signoff/capnull.toml")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--figures", default="doc/datasheet")
    args = parser.parse_args(argv[1:])

    try:
        Sheet(args).write()
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
