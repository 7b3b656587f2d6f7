#!/usr/bin/env python3
#==============================================================================
# op_margin.py    Saturation margin of every channel transistor
#==============================================================================
"""The margin of a transistor is |Vds| - |Vdsat|, so it reads the same for an
nfet and a pfet whichever sign convention the simulator prints. A device that
is meant to leave saturation (a switch, the triode Rz, logic) is listed in
ROLES with its reason and kept out of its block's worst margin.
"""

import argparse
import os
import re
import sys

FET = re.compile(r"^sky130_fd_pr__[np]fet_01v8$")
PARAMETERS = ("vds", "vgs", "vdsat", "id")
RECORD = re.compile(r"^@m\.(\S+)\.m(sky130_fd_pr__[np]fet_01v8)\[(\w+)\]\s*=\s*(\S+)\s*$")
LEVEL = re.compile(r"^op_margin:\s*vin\s*=\s*(\S+)\s*$")
OUTPUT = re.compile(r"^op_margin:\s*vout\s*=\s*(\S+)\s*$")
CHANNEL = "xdut"

# Devices kept out of the worst margin, by block and instance
ROLES = {
    ("capnull_bias", "xm5"):           "start-up, pulls kick low once running",
    ("capnull_bias", "xm7"):           "start-up, off once running",
    ("capnull_bias", "xm12"):          "start-up, off once running",
    ("capnull_bias", "xm6en"):         "enable switch, on",
    ("capnull_bias", "xkickoff"):      "enable switch, off",
    ("capnull_bias", "xpboff"):        "enable switch, off",
    ("capnull_bias", "xnboff"):        "enable switch, off",
    ("capnull_bias", "xenp"):          "en inverter",
    ("capnull_bias", "xenn"):          "en inverter",
    ("capnull_stage1", "xclamp"):      "interlock clamp, off once rzok",
    ("capnull_stage1", "xrefswitch"):  "interlock switch, on",
    ("capnull_stage1", "xhold"):       "output hold, off once rzok",
    ("capnull_stage1", "xrzokp"):      "rzok inverter",
    ("capnull_stage1", "xrzokn"):      "rzok inverter",
    ("capnull_stage1", "xbiasppark"):  "cascode bias park, off once rzok",
    ("capnull_stage1", "xbiasnpark"):  "cascode bias park, off once rzok",
    ("capnull_stage1", "xbiaspsw"):    "diode switch, on",
    ("capnull_stage1", "xbiasnsw"):    "diode switch, on",
    ("capnull_monitor", "xfoot"):      "divider switch, on",
    ("capnull_monitor", "xnt"):        "comparator, at a logic level while the supply is up",
    ("capnull_monitor", "xpt"):        "comparator, at a logic level while the supply is up",
    ("capnull_monitor", "xph"):        "hysteresis source, idle while the supply is up",
    ("capnull_monitor", "xhs"):        "hysteresis switch, off while the supply is up",
    ("capnull_monitor", "xop"):        "monitor output",
    ("capnull_monitor", "xon"):        "monitor output",
    ("capnull_enable", "xinp"):        "en inverter",
    ("capnull_enable", "xinn"):        "en inverter",
    ("capnull_enable", "xdump"):       "timing switch, off while enabled",
    ("capnull_enable", "xfill"):       "timing source, idle once full",
    ("capnull_enable", "xcap"):        "timing capacitor",
    ("capnull_enable", "xb1p"):        "enable buffer",
    ("capnull_enable", "xb1n"):        "enable buffer",
    ("capnull_enable", "xb2p"):        "enable buffer",
    ("capnull_enable", "xb2n"):        "enable buffer",
    ("capnull_comp", "xmz"):           "Rz, triode by design",
    ("capnull_comp", "xsense"):        "interlock comparator, logic level",
    ("capnull_comp", "xhyst"):         "interlock hysteresis, logic level",
    ("capnull_comp", "xhsw"):          "interlock hysteresis switch",
    ("capnull_comp", "xcrdy"):         "gate capacitor on rdyb",
    ("capnull_comp", "xinvp"):         "interlock inverter",
    ("capnull_comp", "xinvn"):         "interlock inverter",
    ("capnull_comp", "xrst"):          "interlock reset, off while enabled",
    ("capnull_comp", "xdip"):          "interlock release by the monitor, off while the supply is up",
    ("capnull_ready", "xrzp"):         "rzok inverter",
    ("capnull_ready", "xrzn"):         "rzok inverter",
    ("capnull_ready", "xsrc"):         "delay source, idle once the delay is full",
    ("capnull_ready", "xclear"):       "delay clear, off once rzok",
    ("capnull_ready", "xd1p"):         "delay inverter",
    ("capnull_ready", "xd1n"):         "delay inverter",
    ("capnull_ready", "xd2p"):         "delay inverter",
    ("capnull_ready", "xd2n"):         "delay inverter",
    ("capnull_ready", "xenp"):         "en inverter",
    ("capnull_ready", "xenn"):         "en inverter",
    ("capnull_ready", "xenclr"):       "delay clear by en, off while enabled",
    ("capnull_ready", "xncp"):         "ready gate",
    ("capnull_ready", "xncn"):         "ready gate",
    ("capnull_ready", "xnap"):         "ready gate",
    ("capnull_ready", "xnbp"):         "ready gate",
    ("capnull_ready", "xnan"):         "ready gate",
    ("capnull_ready", "xnbn"):         "ready gate",
    ("capnull_ready", "xndp"):         "ready gate",
    ("capnull_ready", "xndn"):         "ready gate",
    ("capnull_ready", "xop"):          "ready output",
    ("capnull_ready", "xon"):          "ready output",
}


class MarginError(Exception):
    pass


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MarginError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_netlist(texts):
    """Subcircuits as {name: [(instance, subckt)]} and the top-level instances."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = []
                subckts[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword == ".control":
                break
            elif keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise MarginError(f"instance without a subcircuit: {line!r}")
                entry = (keyword, nodes[-1].lower())
                (top if current is None else current).append(entry)
    return subckts, top


def channel_devices(subckts, top, root=CHANNEL):
    """Every fet under the instance root, as {path: (block, instance, model)}."""
    devices = {}

    def walk(path, subckt):
        if subckt not in subckts:
            raise MarginError(f"{path}: subcircuit {subckt} is not in the netlist")
        for instance, child in subckts[subckt]:
            if FET.match(child):
                devices[f"{path}.{instance}"] = (subckt, instance, child)
            elif child in subckts:
                walk(f"{path}.{instance}", child)
            elif not child.startswith("sky130_fd_pr__"):
                raise MarginError(f"{path}.{instance}: subcircuit {child} is not in the netlist")

    roots = [child for instance, child in top if instance == root]
    if len(roots) != 1:
        raise MarginError(f"expected one top-level instance {root}, found {len(roots)}")
    walk(root, roots[0])
    if not devices:
        raise MarginError(f"no transistor under {root}")
    return devices


def probe_lines(devices):
    """Control lines that print every parameter of every channel device."""
    lines = []
    for path, (_, _, model) in sorted(devices.items()):
        vectors = " ".join(f"@m.{path}.m{model}[{name}]" for name in PARAMETERS)
        lines.append(f"print {vectors} >> devices.txt")
    return lines


#------------------------------------------------------------------------------
# Records and margins
#------------------------------------------------------------------------------

def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise MarginError(f"{path}:{line}: not a number: {text!r}")
    if value != value or abs(value) == float("inf"):
        raise MarginError(f"{path}:{line}: non-finite value")
    return value


def read_records(path):
    """{vin: (vout, {device path: {parameter: value}})} from the deck's devices.txt."""
    records = {}
    outputs = {}
    level = None
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as failure:
        raise MarginError(f"cannot read {path}: {failure}")

    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = LEVEL.match(line)
        if match:
            level = number(match.group(1), path, line_number)
            if level in records:
                raise MarginError(f"{path}:{line_number}: input level {level} given twice")
            records[level] = {}
            continue
        match = OUTPUT.match(line)
        if match and level is not None and level not in outputs:
            outputs[level] = number(match.group(1), path, line_number)
            continue
        match = RECORD.match(line)
        if not match or level is None:
            raise MarginError(f"{path}:{line_number}: not a device record: {line!r}")
        device, _, name, value = match.groups()
        records[level].setdefault(device, {})[name] = number(value, path, line_number)

    if not records:
        raise MarginError(f"{path}: no records")
    for level in records:
        if level not in outputs:
            raise MarginError(f"{path}: no output level at vin {level}")
    return {level: (outputs[level], records[level]) for level in records}


def margin(vds, vdsat):
    return abs(vds) - abs(vdsat)


def evaluate(devices, records, roles=ROLES):
    """Per input level: the output, rows (path, block, vds, vdsat, id, margin,
    role) and the worst margin of each block over the devices without a role."""
    for (block, instance) in roles:
        if not any(entry[:2] == (block, instance) for entry in devices.values()):
            raise MarginError(f"{block}.{instance} has a role but is not in the netlist")

    results = {}
    for level, (output, measured) in sorted(records.items()):
        missing = sorted(set(devices) - set(measured))
        if missing:
            raise MarginError(f"vin {level}: no record for {', '.join(missing)}")
        extra = sorted(set(measured) - set(devices))
        if extra:
            raise MarginError(f"vin {level}: record for a device not in the netlist: {', '.join(extra)}")

        rows = []
        worst = {}
        for path in sorted(devices):
            block, instance, _ = devices[path]
            values = measured[path]
            absent = [name for name in PARAMETERS if name not in values]
            if absent:
                raise MarginError(f"vin {level}: {path} lacks {', '.join(absent)}")
            value = margin(values["vds"], values["vdsat"])
            role = roles.get((block, instance), "")
            rows.append((path, block, values["vds"], values["vdsat"], values["id"], value, role))
            if not role and (block not in worst or value < worst[block][1]):
                worst[block] = (path, value)
        results[level] = (output, rows, worst)
    return results


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def short(block):
    return block.replace("capnull_", "")


def level_tag(level):
    return f"{level:.2f}".replace(".", "v")


def report(results, out=sys.stdout):
    for level, (output, rows, worst) in results.items():
        print(f"vin {level:.2f} V, vout {output:.4f} V", file=out)
        print(f"  {'device':<34} {'vds':>8} {'vdsat':>8} {'id':>10} {'margin':>8}", file=out)
        for path, _, vds, vdsat, current, value, role in rows:
            note = f"  ({role})" if role else ""
            print(f"  {path:<34} {vds:8.4f} {vdsat:8.4f} {current:10.3e} {value:8.4f}{note}", file=out)
        for block, (path, value) in sorted(worst.items()):
            print(f"  worst of {short(block)}: {path}", file=out)
    for level, (output, _, worst) in results.items():
        print(f"vout_error_{level_tag(level)}_mv = {1000 * (output - 2 * level):.2f}", file=out)
        for block, (_, value) in sorted(worst.items()):
            print(f"margin_{short(block)}_{level_tag(level)} = {value:.4f}", file=out)
        print(f"margin_worst_{level_tag(level)} = {min(v for _, v in worst.values()):.4f}", file=out)


def netlist_texts(folder):
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as failure:
            raise MarginError(f"cannot read {path}: {failure}")
    return texts


def main(argv):
    parser = argparse.ArgumentParser(prog="op_margin.py")
    parser.add_argument("--probes", nargs="+", metavar="SPICE",
                        help="print the deck's probe lines for these netlist files (deck first)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv[1:])

    try:
        if options.probes:
            texts = []
            for path in options.probes:
                with open(path) as handle:
                    texts.append(handle.read())
            print("\n".join(probe_lines(channel_devices(*read_netlist(texts)))))
            return 0

        folder = options.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("op_margin.py: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        devices = channel_devices(*read_netlist(netlist_texts(folder)))
        records = read_records(os.path.join(folder, "devices.txt"))
        report(evaluate(devices, records))
    except (MarginError, OSError) as error:
        print(f"op_margin.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
