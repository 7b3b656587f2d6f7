#!/usr/bin/env python3
#==============================================================================
# wake_figure.py    Wake-up curve of the channel for the datasheet
#==============================================================================
"""Runs the wake bench once with its record switched on and draws en, the
interlock, ready and vout from the last en edge. A failed run or a record
without a wake stops the script with a message and a non-zero exit.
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
AFTER  = 1.5e-6


class WakeError(Exception):
    pass


def edge(time, values, level, start):
    """First time after start at which values rise through level."""
    above = (values >= level) & (time >= start)
    rising = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    if rising.size == 0:
        raise WakeError(f"no rising edge through {level:g} V after {start:g} s")
    index = rising[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def read_trace(path):
    data = columns.read(path, 8, WakeError)
    time = data[:, 0]
    en, ready, vout, rzok = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    return time, en, ready, vout, rzok


def main(argv):
    parser = argparse.ArgumentParser(prog="wake_figure.py")
    parser.add_argument("--corner", default="ff_1v9_m40")
    parser.add_argument("--vin", default="0.7")
    parser.add_argument("--tdis", default="2e-5", help="length of the disable before the wake, s")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet" / "wake_up.png"))
    parser.add_argument("--run", default=str(ROOT / "build" / "wake_figure"))
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of the drawn blocks")
    options = parser.parse_args(argv[1:])

    try:
        path = bench_record.record("wake", options.corner, [("vin", options.vin), ("tdis", options.tdis)],
                                   options.run, options.schematic, "wake_us", "wake_trace.dat", WakeError)
        time, en, ready, vout, rzok = read_trace(path)

        # Last en edge, then the trip and ready
        supply = float(np.max(en))
        last = time[np.flatnonzero((en[1:] >= supply / 2) & (en[:-1] < supply / 2))[-1] + 1]
        t_trip = edge(time, rzok, supply / 2, last)
        t_ready = edge(time, ready, supply / 2, last)
        window = (time >= last - BEFORE) & (time <= last + AFTER)

        import figures
        figures.wake(options.out, time[window] - last, en[window], ready[window], vout[window],
                     rzok[window], [("trip", t_trip - last), ("ready", t_ready - last)],
                     f"Wake after a {float(options.tdis) * 1e6:g} us disable, {options.corner}, vin {options.vin} V, "
                     f"{'schematic' if options.schematic else 'extracted core and bias'}")
        print(f"wake_figure: trip {1e6 * (t_trip - last):.3f} us, ready {1e6 * (t_ready - last):.3f} us "
              f"after en; {options.out}")
    except WakeError as error:
        print(f"wake_figure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
