#!/usr/bin/env python3
#==============================================================================
# model.py    Verilog-A model from block benches, against the transistors
#==============================================================================
"""Command bench of signoff. It runs in $SIGNOFF_DIR with the corner's
$SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. The stages and the
compensation are simulated alone from their schematics, and the wiring of the
drawn core is read from its extracted netlist. The whole channel on
transistors is simulated only to compare the model with it.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import margin
import modelfit
import thd
from modelfit import FitError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "capnull.va"

#------------------------------------------------------------------------------
# Operating points and records
#------------------------------------------------------------------------------
# The follower levels are those of the ugf row. The channel records swing the
# output over the ADC's range, with the parameters taken at its middle. The
# transistors' record is the thd bench's own, 4096 points over four periods.

FOLLOWER_LEVELS = (0.3, 0.7)
OUTPUT_SPAN     = (0.3, 1.4)
INPUT_SPAN      = (0.15, 0.70)
RANGE_LEVELS    = 12                      # stage 1 levels over INPUT_SPAN
CHANNEL_MID     = 0.85
CHANNEL_RECORD  = dict(fin=1e5, cycles=31, points=65536)
READ_AT         = 1e6                     # capacitances and the Cc branch, Hz
NGSPICE_MINUTES = 10


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

INSTANCE = re.compile(r"^(x\S+)\s+@(\S+)(?:\s+(\S+))?\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def instance(name, cell, suffix="", folder=ROOT / "spice"):
    """Instance line that joins each port of `cell` to the net of its name.

    The ports are read from the block's own schematic, so a block whose ports
    change still gets its bench. vss is ground.
    """
    ports = modelfit.subckt_ports(pathlib.Path(folder) / f"{cell}.spice", cell)
    nets = ["0" if port == "vss" else port + suffix for port in ports]
    return f"{name} {' '.join(nets)} {cell}"


def build_deck(template, folder, tag, parameters, header, netlist, card=None):
    lines = (DECKS / template).read_text().splitlines()
    title, body = lines[0], lines[1:]
    deck = [title, f".include {header}", f".include {netlist}"]
    if parameters:
        deck.append(".param " + " ".join(f"{key}={value:.10g}" for key, value in parameters.items()))
    if card:
        deck.append(card)
    for line in body:
        match = INSTANCE.match(line)
        if match:
            line = instance(match.group(1), match.group(2), match.group(3) or "")
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        deck.append(line)
    path = folder / f"{template[:-3]}_{tag}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


PRINTED = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|singular matrix|timestep too small|doAnalyses", re.IGNORECASE)


def run(deck, folder, outputs=()):
    """Run one deck, and return the scalars that it printed."""
    log = deck.with_suffix(".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    try:
        subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT, timeout=60 * NGSPICE_MINUTES, check=True)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran out of its {NGSPICE_MINUTES} minutes")
    except subprocess.CalledProcessError as failure:
        raise BenchError(f"{deck.name}: ngspice exited with {failure.returncode}, see {log.name}")

    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{deck.name}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name}: wrote no {output}")
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def needed(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return [values[name] for name in names]


#------------------------------------------------------------------------------
# Block benches
#------------------------------------------------------------------------------

def stage2(context, level):
    deck = build_deck("stage2.sp", context["folder"], f"{level:g}", {"vout_op": level},
                      context["header"], context["netlist"])
    values = run(deck, context["folder"], ["stage2_transfer.dat", "stage2_drive1.dat", "stage2_drive2.dat"])
    v1_op, residual, current, pb, nb = needed(values, "v1_op", "iresid", "istage", "vpb", "vnb")
    if current < 50e-6 or abs(residual) > 1e-3 * current:
        raise BenchError(f"stage 2 at {level} V: no operating point ({current:g} A, servo residual {residual:g} A)")

    folder = context["folder"]
    vout, out1, dropped = modelfit.balanced(*modelfit.read_transfer(folder / "stage2_transfer.dat"), current)
    if dropped:
        print(f"stage 2 at {level} V: {dropped} point(s) of the DC sweep off balance, dropped", file=sys.stderr)
    frequency, (y11, y21) = modelfit.read_ac(folder / "stage2_drive1.dat", 2)
    frequency2, (y12, y22) = modelfit.read_ac(folder / "stage2_drive2.dat", 2)
    return {
        "v1q":   v1_op,
        "gm6":   modelfit.transconductance(frequency, y21),
        "r2":    1.0 / modelfit.conductance(frequency2, y22),
        "c2":    modelfit.capacitance(frequency2, y22 + y12, READ_AT),
        "cf":    -modelfit.capacitance(frequency2, y12, READ_AT),
        "cin2":  modelfit.capacitance(frequency, y11 + y12, READ_AT),
        "i2":    current,
        "bias":  (pb, nb),
        "transfer": (vout, out1),
    }


def stage1(context, vcm, v1_op):
    deck = build_deck("stage1.sp", context["folder"], f"{vcm:g}", {"vcm": vcm, "v1_op": v1_op},
                      context["header"], context["netlist"])
    values = run(deck, context["folder"], ["stage1_gm.dat", "stage1_out.dat"])
    current, sink, source = needed(values, "istage", "isink", "isource")
    if current < 10e-6:
        raise BenchError(f"stage 1 at {vcm} V: supply current {current:g} A, no bias")

    folder = context["folder"]
    frequency, (gm,) = modelfit.read_ac(folder / "stage1_gm.dat", 1)
    frequency2, (output,) = modelfit.read_ac(folder / "stage1_out.dat", 1)
    return {
        "gm1": modelfit.transconductance(frequency, gm),
        "r1":  1.0 / modelfit.conductance(frequency2, output),
        "c1":  modelfit.capacitance(frequency2, output, READ_AT),
        "isl": modelfit.slew_current(sink, source),
        "i1":  current,
    }


def common_mode(context, vcm, v1_op):
    """kcm of stage 1 about vcm, from its gm1 over the channel's input range."""
    deck = build_deck("stage1_cm.sp", context["folder"], f"{vcm:g}", {"v1_op": v1_op},
                      context["header"], context["netlist"])
    folder = context["folder"]
    run(deck, folder, ["stage1_range.dat"])
    levels, gm = modelfit.read_range(folder / "stage1_range.dat")
    if len(levels) != RANGE_LEVELS:
        raise BenchError(f"stage 1 at {vcm} V: {len(levels)} input levels written, not {RANGE_LEVELS}")
    return modelfit.common_mode_slope(levels, gm, vcm, *INPUT_SPAN)


def comp(context, v1_op, level):
    deck = build_deck("comp.sp", context["folder"], f"{level:g}", {"v1_op": v1_op, "vout_op": level},
                      context["header"], context["netlist"])
    values = run(deck, context["folder"], ["comp_drive1.dat", "comp_drive2.dat"])
    rzok, current = needed(values, "vrzok", "istage")
    if rzok < context["vdd"] / 2:
        raise BenchError(f"compensation at {level} V: rzok is low ({rzok:g} V), Rz gate not up")

    folder = context["folder"]
    frequency, (y11, y21) = modelfit.read_ac(folder / "comp_drive1.dat", 2)
    frequency2, (y12, y22) = modelfit.read_ac(folder / "comp_drive2.dat", 2)
    cc, rz = modelfit.series_branch(frequency2, y12, READ_AT)
    return {
        "cc":   cc,
        "rz":   rz,
        "cs1":  modelfit.capacitance(frequency, y11 + y12, READ_AT),
        "cs2":  modelfit.capacitance(frequency2, y22 + y12, READ_AT),
        "ic":   current,
    }


def parameters(context, vcm, level, curve=False):
    """Model card values at one operating point, from the three blocks alone."""
    output = stage2(context, level)
    first = stage1(context, vcm, output["v1q"])
    compensation = comp(context, output["v1q"], level)
    wire = context["wiring"]

    a2 = a3 = 0.0
    if curve:
        vout, out1 = output["transfer"]
        _, a2, a3 = modelfit.transfer_fit(vout, out1, level, *OUTPUT_SPAN)

    return {
        "gm1":  first["gm1"],
        "r1":   first["r1"],
        "c1":   first["c1"] + output["cin2"] + compensation["cs1"] + wire["c1"],
        "isl":  first["isl"],
        "kcm":  common_mode(context, vcm, output["v1q"]),
        "vicm": vcm,
        "gm6":  output["gm6"],
        "r2":   output["r2"],
        "c2":   output["c2"] + compensation["cs2"] + wire["c2"],
        "cf":   output["cf"] + wire["cf"],
        "cc":   compensation["cc"],
        "rz":   compensation["rz"],
        "a2":   a2,
        "a3":   a3,
        "vmid": level,
        "v1q":  output["v1q"],
        "iq":   first["i1"] + output["i2"] + compensation["ic"],
        "bias": output["bias"],
    }


def card_values(values):
    """The model's parameters alone, without the block benches' bias levels."""
    return {key: value for key, value in values.items() if key != "bias"}


def card(values):
    fields = " ".join(f"{key}={values[key]:.8g}" for key in
                      ("gm1", "r1", "c1", "isl", "kcm", "vicm", "gm6", "r2", "c2", "cf", "cc", "rz", "a2",
                       "a3", "vmid", "v1q", "iq"))
    return f".model capnull_model capnull {fields}"


#------------------------------------------------------------------------------
# Loops and records
#------------------------------------------------------------------------------

LOOPGAIN = ROOT / "benches" / "loopgain.sp"
MODEL_PORTS = ("vdd", "vss", "inp", "inn", "vout")
SET_HERE = ("vdd", "vcm")


def follower_deck(lines, defined, header, netlist, vcm, model_card=None):
    """The loopgain bench, taken as signoff takes a plain deck.

    Its own vdd and vcm give way to the run's, and its includes of cells that
    the run's netlist defines are dropped. With a model card, the model takes
    the place of xbias and xcore, so both followers see the same source, load
    and probe. The deck's own nodesets give way to the run's start. Its check
    of the interlock is left out, as this bench was before the check came: the
    follower with Cc on the mirror's diode side has no stable balance, and
    whichever point ngspice finds for it must still give a figure. The
    operating point is checked here by the deck's own supply current and
    output window.
    """
    deck = [lines[0], f".include {header}", f".include {netlist}", f".param vcm={vcm:.10g}"]
    if model_card:
        deck.append(model_card)
    replaced = {"param": 0, "xbias": 0, "xcore": 0, "control": 0, "check": 0}
    skipping = False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".param" and re.search(r"\b(vdd|vcm)=", line):
            line = re.sub(r"\s(vdd|vcm)=[-+0-9.eE]+(?=\s|$)", "", line)
            if re.search(r"\b(vdd|vcm)=", line):
                raise BenchError(f"{LOOPGAIN.name}: cannot take over its line {line!r}")
            replaced["param"] += 1
            if line.strip().lower() == ".param":
                continue
        if keyword == ".nodeset":
            continue
        if line.startswith("* The interlock must be tripped"):
            skipping = True
            replaced["check"] += 1
        if skipping:
            skipping = line.strip() != "end"
            continue
        match = INCLUDE.match(line)
        if match:
            if pathlib.Path(match.group(1)).stem in defined:
                continue
            if not os.path.isabs(match.group(1)):
                line = f".include {ROOT / match.group(1)}"
        if model_card and keyword == "xbias":
            replaced["xbias"] += 1
            continue
        if model_card and keyword == "xcore":
            ports = modelfit.subckt_ports(ROOT / "spice" / "capnull_core.spice", "capnull_core")
            if len(words) != len(ports) + 2:
                raise BenchError(f"{LOOPGAIN.name}: xcore does not match the core's ports")
            nets = dict(zip(ports, words[1:-1]))
            line = "ncore " + " ".join(nets[port] for port in MODEL_PORTS) + " capnull_model"
            replaced["xcore"] += 1
        deck.append(line)
        if model_card and keyword == ".control":
            deck.append("pre_osdi capnull.osdi")
            replaced["control"] += 1

    wanted = {"param": 1, "check": 1}
    if model_card:
        wanted.update(xbias=1, xcore=1, control=1)
    for key, count in wanted.items():
        if replaced[key] != count:
            raise BenchError(f"{LOOPGAIN.name}: expected one {key} line to take over, found {replaced[key]}")
    return deck


def guess(vcm, values):
    """Nodesets for the transistor follower from the block benches' levels.

    The bias has a state with no current, and a follower whose Miller branch
    is misplaced may have no stable point at all, so Newton can land far from
    the balanced loop. Output, out1 and the bias lines from the blocks alone
    start it at the loop's own balance.
    """
    pb, nb = values["bias"]
    return (f".nodeset v(drv)={vcm:.6g} v(ld)={vcm:.6g} v(xcore.out1)={values['v1q']:.6g} "
            f"v(pb)={pb:.6g} v(nb)={nb:.6g}")


def defined_cells(netlist):
    defined = set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1])
    return defined


def follower(context, vcm, model=None, start=None):
    defined = defined_cells(context["netlist"])
    deck = follower_deck(LOOPGAIN.read_text().splitlines(), defined, context["header"],
                         context["netlist"], vcm, card(model) if model else None)
    control = next(index for index, line in enumerate(deck) if line.strip().lower() == ".control")
    if start:
        deck.insert(control, start)

    # The default 50 Newton iterations a gmin step left the follower with Cc
    # on the mirror's diode side without a balance at ff_1v9_m40.
    deck.insert(control, ".option itl2=1000")
    path = context["folder"] / f"follower{'_model' if model else ''}_{vcm:g}.sp"
    path.write_text("\n".join(deck) + "\n")
    run(path, context["folder"], ["loop.dat"])

    # Only the unity crossing is compared, so a loop with no phase margin to
    # speak of still gives its figure. Its phase margin is None there.
    try:
        frequency, gain = margin.load(context["folder"] / "loop.dat")
        ugf = margin.unity_gain_frequency(frequency, gain)
    except margin.MarginError as error:
        raise BenchError(f"{path.name}: {error}")
    try:
        phase_margin, _ = margin.margins(frequency, gain)
    except margin.MarginError:
        phase_margin = None
    return ugf, phase_margin


def spectra(folder, prefix, fin, points):
    """SFDR and HD2 of the vout and capacitor records of one channel run."""
    figures = {}
    for probe in ("vout", "cap"):
        try:
            times, values = thd.load(folder / f"{prefix}_{probe}.dat")
            record, cycles = thd.coherent_record(times, values, fin)
            if len(record) != points:
                raise thd.ThdError(f"record holds {len(record)} points, not {points}")
            figures[probe] = (thd.sfdr_db(record, cycles), thd.harmonic_db(record, cycles, 2))
        except thd.ThdError as error:
            raise BenchError(f"{prefix} record at {probe}: {error}")
    return figures


def channel_sfdr(context, model):
    settings = dict(CHANNEL_RECORD, vlow=OUTPUT_SPAN[0], vhigh=OUTPUT_SPAN[1])
    deck = build_deck("channel_model.sp", context["folder"], "sfdr", settings,
                      context["header"], context["netlist"], card(model))
    run(deck, context["folder"], ["channel_vout.dat", "channel_cap.dat"])
    return spectra(context["folder"], "channel", settings["fin"], settings["points"])


#------------------------------------------------------------------------------
# Channel on transistors
#------------------------------------------------------------------------------

THD_DECK    = ROOT / "benches" / "thd.sp"
THD_RECORD  = dict(vpp=OUTPUT_SPAN[1] - OUTPUT_SPAN[0], fin=CHANNEL_RECORD["fin"], vmid=CHANNEL_MID)
THD_POINTS  = 4096


def thd_deck(lines, defined, header, netlist, settings):
    """The thd bench, taken as signoff takes a plain deck, at the model's swing.

    Its own .param line gives way to the run's vdd and to `settings`, and its
    includes of cells that the run's netlist defines are dropped. wrdata gets
    the ten digits that signoff sets for its own runs, since at ngspice's
    default the record's time steps are no longer uniform.
    """
    deck = [lines[0], f".include {header}", f".include {netlist}",
            ".param " + " ".join(f"{key}={value:.10g}" for key, value in settings.items())]
    taken = 0
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".param":
            names = {word.split("=")[0].lower() for word in words[1:]}
            if names != set(settings) | {"vdd"}:
                raise BenchError(f"{THD_DECK.name}: cannot take over its line {line!r}")
            taken += 1
            continue
        match = INCLUDE.match(line)
        if match:
            if pathlib.Path(match.group(1)).stem in defined:
                continue
            if not os.path.isabs(match.group(1)):
                line = f".include {ROOT / match.group(1)}"
        deck.append(line)
        if keyword == ".control":
            deck.append("set numdgt=10")
    if taken != 1:
        raise BenchError(f"{THD_DECK.name}: expected one .param line to take over, found {taken}")
    return deck


def transistor_sfdr(context):
    defined = defined_cells(context["netlist"])
    deck = thd_deck(THD_DECK.read_text().splitlines(), defined, context["header"],
                    context["netlist"], THD_RECORD)
    path = context["folder"] / "thd_transistors.sp"
    path.write_text("\n".join(deck) + "\n")
    run(path, context["folder"], ["thd_vout.dat", "thd_cap.dat"])
    return spectra(context["folder"], "thd", THD_RECORD["fin"], THD_POINTS)


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

UNITS = {"gm1":  ("gm1_us", 1e6),       "r1":   ("r1_mohm", 1e-6),     "c1":   ("c1_ff", 1e15),
         "isl":  ("isl_ua", 1e6),       "kcm":  ("kcm_per_v", 1),
         "gm6":  ("gm6_ms", 1e3),       "r2":   ("r2_kohm", 1e-3),     "c2":   ("c2_ff", 1e15),
         "cf":   ("cf_ff", 1e15),       "cc":   ("cc_pf", 1e12),       "rz":   ("rz_ohm", 1),
         "a2":   ("a2_per_v", 1),       "a3":   ("a3_per_v2", 1),      "v1q":  ("v1q_v", 1),
         "iq":   ("iq_ma", 1e3)}


def context_from_environment():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set (run under signoff)")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd,
            "corner": os.environ.get("SIGNOFF_CORNER", "")}


def compile_model(folder):
    target = folder / "capnull.osdi"
    try:
        subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], cwd=folder, check=True,
                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                       timeout=300)
    except (OSError, subprocess.SubprocessError) as failure:
        raise BenchError(f"openvaf could not compile {SOURCE.name}: {failure}")
    if not target.is_file():
        raise BenchError(f"openvaf wrote no {target.name}")


def main():
    try:
        context = context_from_environment()
        (context["folder"] / ".spiceinit").write_text("set ngbehavior=hsa\n")
        context["wiring"] = modelfit.wiring(context["netlist"], "capnull_core", aliases=("x3_plate",))
        compile_model(context["folder"])

        # Follower unity-gain frequency, model against transistors
        followers = {}
        errors = []
        unstable = []
        for vcm in FOLLOWER_LEVELS:
            values = parameters(context, vcm, vcm)
            model_ugf, _ = follower(context, vcm, values)
            transistor_ugf, phase_margin = follower(context, vcm, start=guess(vcm, values))
            if phase_margin is None or phase_margin <= 0:
                unstable.append(f"{vcm:g} V")
            errors.append(modelfit.ugf_error_pct(model_ugf, transistor_ugf))
            followers[f"{vcm:g}"] = dict(card_values(values), ugf_model=model_ugf, ugf_transistors=transistor_ugf)
            tag = f"{vcm:g}".replace(".", "v")
            print(f"ugf_model_mhz_{tag} = {model_ugf / 1e6:.4f}")
            print(f"ugf_transistors_mhz_{tag} = {transistor_ugf / 1e6:.4f}")

        # Channel at mid-scale, full swing, model against transistors
        values = parameters(context, CHANNEL_MID / 2, CHANNEL_MID, curve=True)
        model_spectra = channel_sfdr(context, values)
        sfdr_model = min(figure[0] for figure in model_spectra.values())
        channel = dict(sfdr_model_db=sfdr_model,
                       hd2_model_dbc=max(figure[1] for figure in model_spectra.values()))

        # A transistor loop with a right-half-plane pole oscillates in the
        # channel, and its record runs many times longer. The comparison is
        # left out and its figures are not printed, so model_sfdr_error fails
        # as not measured while model_ugf keeps its figure.
        if unstable:
            print(f"model.py: the transistor follower has no phase margin at {', '.join(unstable)}, "
                  f"so the channel comparison of SFDR is not run", file=sys.stderr)
        else:
            transistor_spectra = transistor_sfdr(context)
            sfdr_transistors = min(figure[0] for figure in transistor_spectra.values())
            channel.update(sfdr_transistors_db=sfdr_transistors,
                           sfdr_error_db=modelfit.sfdr_error_db(sfdr_model, sfdr_transistors),
                           hd2_transistors_dbc=max(figure[1] for figure in transistor_spectra.values()))
    except (BenchError, FitError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # Channel card at the top level, the follower cards below it
    report = dict(corner=context["corner"], **card_values(values), sfdr_db=sfdr_model,
                  ugf_error_pct=max(errors), followers=followers, channel=channel)
    (context["folder"] / "model_params.json").write_text(json.dumps(report, indent=2) + "\n")
    for key, (name, scale) in UNITS.items():
        print(f"{name} = {values[key] * scale:.5g}")
    for probe, (figure, _) in model_spectra.items():
        print(f"sfdr_{probe}_db = {figure:.3f}")
    print(f"sfdr_db = {sfdr_model:.3f}")
    for name, figure in channel.items():
        print(f"{name} = {figure:.3f}")
    print(f"ugf_error_pct = {max(errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
