#!/usr/bin/env python3
#==============================================================================
# sweeps.py    Long model records at every corner
#==============================================================================
"""make sweeps. The model bench runs first at every corner, so each corner's
card comes from its own block benches. The channel is then simulated with that
card for the 64k-point spectrum and the full-swing DC transfer. Results and
failures go to doc/sweeps/.
"""

import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import columns  # noqa: E402
import model as bench  # noqa: E402
import thd  # noqa: E402

CONFIG = ROOT / "signoff" / "capnull.toml"
LIMITS = ROOT / "signoff" / "capnull.limits.toml"

#------------------------------------------------------------------------------
# Records and limits
#------------------------------------------------------------------------------
# The spectrum is taken at the THD row's 1.0 Vpp and 100 kHz. The limits are
# the specification's rows for the same figures.

SPECTRUM   = dict(vlow=0.35, vhigh=1.35, fin=1e5, cycles=31, points=65536)
INPUT_SPAN = (0.15, 0.70)
THD_MAX    = -60.0
SFDR_MIN   = 70.0
GAIN_SPAN  = (1.98, 2.02)

FIELDS = ["corner", "vpp_v", "fin_hz", "points", "thd_db", "sfdr_db", "gain",
          "gain_error_pct", "inl_mv", "status", "run"]


class SweepError(Exception):
    pass


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def linearity(vin, vout, ideal=2.0):
    """Best-fit gain, its error from `ideal` in percent, and the INL in mV."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vin) < 3 or len(vin) != len(vout):
        raise SweepError("the transfer needs at least three points of input and output")
    if np.any(np.diff(vin) <= 0):
        raise SweepError("the transfer's input must rise")
    gain, offset = np.polyfit(vin, vout, 1)
    residual = vout - (gain * vin + offset)
    return gain, 100.0 * (gain - ideal) / ideal, 1e3 * residual


def spectrum_db(values, cycles):
    """Line levels in dB below the fundamental."""
    spectrum, fundamental = thd.lines(values, cycles)
    return 20 * np.log10(np.maximum(spectrum, 1e-30) / fundamental)


def verdict(figures):
    missed = []
    if figures["thd_db"] > THD_MAX:
        missed.append(f"thd above {THD_MAX:g} dB")
    if figures["sfdr_db"] < SFDR_MIN:
        missed.append(f"sfdr below {SFDR_MIN:g} dB")
    if not GAIN_SPAN[0] <= figures["gain"] <= GAIN_SPAN[1]:
        missed.append(f"gain outside {GAIN_SPAN[0]:g} to {GAIN_SPAN[1]:g}")
    return "missed: " + ", ".join(missed) if missed else "met"


#------------------------------------------------------------------------------
# Simulations
#------------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise SweepError(f"{LIMITS.name} names no corner")
    return names


def model_runs(names, cores, folder):
    """The model bench at every corner, for its cards and kit headers."""
    command = ["signoff", "sim", str(CONFIG), "model", "--corner", ",".join(names),
               "-j", str(cores), "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / "model_runs.log").write_text(result.stdout + result.stderr)
    return " ".join(["signoff", "sim", "signoff/capnull.toml", "model", "--corner", ",".join(names)])


def corner_context(runs, corner, folder):
    source = runs / "spec" / "model" / corner
    card_path = source / "model_params.json"
    if not card_path.is_file():
        log = source / "command.log"
        reason = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else []
        raise SweepError("the model bench gave no card" + (f" ({reason[0]})" if reason else ""))
    card = json.loads(card_path.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    bench.compile_model(folder)
    context = {"folder": folder, "header": source / "header.spice", "netlist": source / "cells.spice"}
    return context, card


def spectrum(context, card):
    deck = bench.build_deck("channel_model.sp", context["folder"], "spectrum", SPECTRUM,
                            context["header"], context["netlist"], bench.card(card))
    bench.run(deck, context["folder"], ["channel_vout.dat", "channel_cap.dat"])
    figures = {}
    for probe in ("vout", "cap"):
        times, values = thd.load(context["folder"] / f"channel_{probe}.dat")
        record, cycles = thd.coherent_record(times, values, SPECTRUM["fin"])
        if len(record) != SPECTRUM["points"]:
            raise SweepError(f"record holds {len(record)} points, not {SPECTRUM['points']}")
        figures[probe] = (thd.thd_db(record, cycles), thd.sfdr_db(record, cycles), record, cycles)
    return figures


def transfer(context, card):
    settings = {"vinlow": INPUT_SPAN[0], "vinhigh": INPUT_SPAN[1]}
    deck = bench.build_deck("linearity.sp", context["folder"], "transfer", settings,
                            context["header"], context["netlist"], bench.card(card))
    bench.run(deck, context["folder"], ["linearity.dat"])
    data = columns.read(context["folder"] / "linearity.dat", 2, SweepError)
    return data[:, 0], data[:, 1]


#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

def plot_spectrum(path, corner, record, cycles, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = spectrum_db(record, cycles)
    frequency = np.arange(len(levels)) * SPECTRUM["fin"] / cycles
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    shown = (frequency > 0) & (frequency <= 10.5 * SPECTRUM["fin"])
    axes.plot(frequency[shown] / 1e6, levels[shown], linewidth=0.6)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(f"Model spectrum at vout, {corner}, 1.0 Vpp at 100 kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_linearity(path, curves, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, (vout, inl) in curves.items():
        axes.plot(vout, inl, linewidth=0.8, label=corner)
    axes.set_xlabel("Output (V)")
    axes.set_ylabel("INL from the best-fit line (mV)")
    axes.set_title("Model channel, DC transfer from 0.3 to 1.4 V output", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Model spectra and linearity at every corner")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--build", default=str(ROOT / "build" / "sweeps"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "sweeps"))
    args = parser.parse_args(argv[1:])

    build = pathlib.Path(args.build)
    doc = pathlib.Path(args.doc)
    build.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)
    date = datetime.date.today().isoformat()

    try:
        names = corners()
    except (OSError, SweepError, tomllib.TOMLDecodeError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 2
    runs = build / "model"
    command = model_runs(names, args.cores, runs)
    run_label = f"written by model/sweeps.py (make sweeps) on {date}, model cards from `{command}`"

    plot_label = f"Model. make sweeps on {date}, each corner's card from its own model bench run."
    rows = []
    curves = {}
    transfer_rows = []
    failed = 0
    for corner in names:
        row = {"corner": corner, "vpp_v": SPECTRUM["vhigh"] - SPECTRUM["vlow"], "fin_hz": SPECTRUM["fin"],
               "points": SPECTRUM["points"], "run": run_label}
        try:
            context, card = corner_context(runs, corner, build / corner)
            probes = spectrum(context, card)
            vin, vout = transfer(context, card)
            gain, gain_error, inl = linearity(vin, vout)
        except (SweepError, bench.BenchError, thd.ThdError, OSError) as error:
            row.update(status=f"failed: {error}")
            rows.append(row)
            failed += 1
            print(f"{corner}: failed: {error}", file=sys.stderr)
            continue

        worst = max(probes, key=lambda probe: probes[probe][0])
        row.update(thd_db=round(probes[worst][0], 2),
                   sfdr_db=round(min(probe[1] for probe in probes.values()), 2),
                   gain=round(gain, 6), gain_error_pct=round(gain_error, 4),
                   inl_mv=round(float(np.max(np.abs(inl))), 4))
        row["status"] = verdict(row)
        rows.append(row)
        curves[corner] = (vout, inl)
        for index in range(0, len(vin), 10):
            transfer_rows.append([corner, f"{vin[index]:.4f}", f"{vout[index]:.6f}", f"{inl[index]:.5f}"])
        _, _, record, cycles = probes["vout"]
        plot_spectrum(doc / f"spectrum_{corner}.png", corner, record, cycles, plot_label)
        print(f"{corner}: thd {row['thd_db']} dB, sfdr {row['sfdr_db']} dB, gain {row['gain']}, "
              f"inl {row['inl_mv']} mV, {row['status']}")

    with open(doc / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    with open(doc / "linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vin_v", "vout_v", "inl_mv"])
        writer.writerows(transfer_rows)
    if curves:
        plot_linearity(doc / "linearity.png", curves, plot_label)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
