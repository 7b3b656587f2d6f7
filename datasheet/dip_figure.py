#!/usr/bin/env python3
#==============================================================================
# dip_figure.py    Supply dip figure of the channel for the datasheet
#==============================================================================
"""Runs the dip bench once with its record switched on and draws the supply,
ready and vout from just before the dip until ready has risen again. A failed
run or a record without a dip stops the script with a message and a non-zero
exit.
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import columns  # noqa: E402
import bench_record  # noqa: E402

BEFORE = 0.2e-6
AFTER  = 0.5e-6


class DipError(Exception):
    pass


def crossing(time, values, level, start, rising):
    """First time after start at which values pass level in the given sense."""
    above = (values >= level) & (time >= start)
    below = (values < level) & (time >= start)
    found = np.flatnonzero(above[1:] & below[:-1]) if rising else np.flatnonzero(below[1:] & above[:-1])
    if found.size == 0:
        raise DipError(f"no {'rising' if rising else 'falling'} edge through {level:g} V after {start:g} s")
    index = found[0] + 1
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def read_trace(path):
    data = columns.read(path, 6, DipError)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main(argv):
    parser = argparse.ArgumentParser(prog="dip_figure.py")
    parser.add_argument("--corner", default="ff_1v9_m40")
    parser.add_argument("--vin", default="0.15")
    parser.add_argument("--vlow", default="1.3", help="supply at the bottom of the dip, V")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet" / "dip.png"))
    parser.add_argument("--run", default=str(ROOT / "build" / "dip_figure"))
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of the drawn blocks")
    options = parser.parse_args(argv[1:])

    try:
        settings = [("vin", options.vin), ("vlow", options.vlow), ("tbottom", "1e-6")]
        path = bench_record.record("dip", options.corner, settings, options.run, options.schematic,
                                   "ready_dip_mv", "dip_trace.dat", DipError)
        time, supply, vout, ready = read_trace(path)

        # The supply's fall and return, then ready's fall and rise
        top = float(np.max(supply))
        level = top - 0.05
        start = crossing(time, supply, level, 2e-6, rising=False)
        back = crossing(time, supply, level, start, rising=True)
        t_fall = crossing(time, ready - 0.5 * supply, 0.0, start, rising=False)
        t_rise = crossing(time, ready - 0.5 * supply, 0.0, back, rising=True)
        window = (time >= start - BEFORE) & (time <= t_rise + AFTER)

        import figures
        figures.dip(options.out, time[window] - start, supply[window], ready[window], vout[window],
                    [("ready falls", t_fall - start), ("ready rises", t_rise - start)],
                    f"Dip to {options.vlow} V, {options.corner}, vin {options.vin} V, "
                    f"{'schematic' if options.schematic else 'every block extracted'}")
        print(f"dip_figure: ready falls {1e9 * (t_fall - start):.1f} ns after the supply starts to fall, "
              f"rises {1e6 * (t_rise - back):.3f} us after it is back; {options.out}")
    except DipError as error:
        print(f"dip_figure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
