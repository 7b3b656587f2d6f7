#!/usr/bin/env python3
#==============================================================================
# thd.py    Total harmonic distortion of a coherent record
#==============================================================================
"""A record whose length is not a whole number of input periods is refused,
since its leakage would pass for distortion.
"""

import argparse
import math
import os
import sys

import numpy as np

import columns


class ThdError(Exception):
    pass


HARMONICS = 9


def load(path):
    data = columns.read(path, 2, ThdError)
    if len(data) < 16:
        raise ThdError(f"{path}: too few samples ({len(data)})")
    return data[:, 0], data[:, 1]


def coherent_record(times, values, fin):
    step = np.diff(times)
    if np.any(step <= 0):
        raise ThdError("time must rise")
    dt = float(np.mean(step))
    if np.max(np.abs(step - dt)) > 1e-6 * dt:
        raise ThdError("record is not uniformly sampled")

    # wrdata of a linearized record often holds both end points
    span = times[-1] - times[0]
    for count, length in ((len(times) - 1, span), (len(times), span + dt)):
        cycles = length * fin
        if cycles >= 1 and abs(cycles - round(cycles)) < 1e-4:
            return values[:count], int(round(cycles))
    raise ThdError(f"record of {span:.6g} s is not a whole number of periods of {fin:g} Hz")


def thd_db(values, cycles, harmonics=HARMONICS):
    count = len(values)
    if 2 * cycles >= count:
        raise ThdError("record has too few samples per period")
    spectrum = np.abs(np.fft.rfft(values - np.mean(values))) / count
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise ThdError("no fundamental in the record")

    power = 0.0
    for order in range(2, harmonics + 1):
        # harmonics above Nyquist fold back
        index = (order * cycles) % count
        if index > count // 2:
            index = count - index
        power += spectrum[index] ** 2
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / fundamental**2)


def main(argv):
    parser = argparse.ArgumentParser(description="THD of a coherent record")
    parser.add_argument("record", nargs="?")
    parser.add_argument("--fin", type=float, default=None)
    args = parser.parse_args(argv[1:])

    fin = args.fin
    if fin is None:
        text = os.environ.get("SIGNOFF_FIN")
        if text is None:
            print("thd.py: no --fin and SIGNOFF_FIN is not set", file=sys.stderr)
            return 2
        fin = float(text)
    path = args.record
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("thd.py: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "thd.dat")

    try:
        values, cycles = coherent_record(*load(path), fin)
        result = thd_db(values, cycles)
    except ThdError as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
