#!/usr/bin/env python3
#==============================================================================
# macro_loop.py    Gain-of-2 loop gain of the drawn macro
#==============================================================================
"""Command bench of signoff, run in $SIGNOFF_DIR with the corner's
$SIGNOFF_HEADER and the extracted macro in $SIGNOFF_NETLIST.

The loop closes inside the one drawn cell, where no bench can break it. The
bench therefore copies the extracted netlist with the gates on fb (the pair's
inn side) moved to a port of their own, and injects between that port and fb
as channel_loop does between inn and the divider. Every wire of fb stays on
the divider's side, as the estimate does in channel_loop.
"""

import os
import pathlib
import re
import subprocess
import sys

import margin

CELL            = "capnull"
NET             = "fb"
GATES           = "fbgate"
MOS             = re.compile(r"^sky130_fd_pr__[np]fet_01v8$", re.IGNORECASE)
PRINTED         = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
FAILURE         = re.compile(r"\berror\b|singular matrix|timestep too small", re.IGNORECASE)
NGSPICE_MINUTES = 10

DECK = """\
* macro_loop: gain-of-2 loop of the drawn macro, broken at the pair's fb gates
.include {header}
.include {netlist}
.include {root}/benches/adc_load.spice
.param vdd={vdd} vin={vin}

* Supply and input
vsup vdd 0 {{vdd}}
vsrc src 0 dc {{vin}} ac 0
rsrc src vin 10k
vset set 0 {{2*vin}}
xdut vdd 0 vdd vin vout ready fb fbgate capnull
xadc vdd 0 vout adc_load
cready ready 0 50f

* Probe between the divider's tap and the gates
vprobe fbgate fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
save all
op
let idd = -i(vsup)
if (idd < 100e-6) or (abs(v(vout) - v(set)) > 0.05)
  echo "macro_loop: operating point not reached"
  quit 1
end
let vdd_op = v(vdd)
let rzok_op = v(xdut.rzok)
print idd vdd_op rzok_op
if rzok_op < 0.5*vdd_op
  echo "macro_loop: the interlock is not tripped at the operating point"
  quit 1
end

ac dec 40 1 1g
let tv = -v(fb)/v(fbgate)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let forward = -i(vprobe)
let ti = (1 - forward)/forward
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.dat t
.endc
.end
"""


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_gates(text, cell=CELL, net=NET, gates=GATES):
    """Return the netlist with every MOS gate on net inside cell moved to the
    new port gates, net made a port too, and the number of gates moved."""
    out, inside, found, moved = [], False, False, 0
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            if net in tokens[2:] or gates in tokens[2:]:
                raise BenchError(f"{cell} already has a port {net} or {gates}")
            line = f"{line} {net} {gates}"
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and len(tokens) >= 6 and MOS.match(tokens[5]):
            if tokens[2] == net:
                tokens[2] = gates
                line = " ".join(tokens)
                moved += 1
        out.append(line)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise BenchError(f"subcircuit {cell} has no .ends")
    if moved == 0:
        raise BenchError(f"no MOS gate on {net} inside {cell}")
    return "\n".join(out) + "\n", moved


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def run(folder, deck):
    log = folder / "macro_loop.log"
    (folder / "loop.dat").unlink(missing_ok=True)
    try:
        subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, check=True,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                       timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran out of its {NGSPICE_MINUTES} minutes")
    except subprocess.CalledProcessError as failure:
        raise BenchError(f"ngspice exited with {failure.returncode}, see {log.name}")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(line.strip())
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def main():
    try:
        try:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            vin = float(os.environ["SIGNOFF_VIN"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set (run under signoff)")
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")

        text, moved = split_gates(netlist.read_text())
        split = folder / "capnull_split.spice"
        split.write_text(text)
        deck = folder / "macro_loop.sp"
        root = pathlib.Path(__file__).resolve().parent.parent
        deck.write_text(DECK.format(header=header, netlist=split, root=root, vdd=vdd, vin=vin))

        values = run(folder, deck)
        for name in ("idd", "vdd_op", "rzok_op"):
            if name not in values:
                raise BenchError(f"not printed: {name}")
        pm, ugf = margin.margins(*margin.load(str(folder / "loop.dat")))
    except (BenchError, margin.MarginError, OSError) as error:
        print(f"macro_loop.py: {error}", file=sys.stderr)
        return 1

    print(f"gates_split = {moved}")
    print(f"rzok_op = {values['rzok_op']:.4g}")
    print(f"pm_deg = {pm:.3f}")
    print(f"ugf_mhz = {ugf / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
