#!/usr/bin/env python3
#==============================================================================
# thd.py    Distortion of a coherent record
#==============================================================================
"""A record whose length is not a whole number of input periods is refused,
since its leakage would pass for distortion. Each probe gets its own figure,
and thd_db is the worst of them.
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
DEFAULT_PROBES = ("vout", "cap")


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


def lines(values, cycles):
    """Line amplitudes of the record and its fundamental."""
    if 2 * cycles >= len(values):
        raise ThdError("record has too few samples per period")
    spectrum = np.abs(np.fft.rfft(values - np.mean(values))) / len(values)
    if spectrum[cycles] <= 0:
        raise ThdError("no fundamental in the record")
    return spectrum, spectrum[cycles]


def harmonic_bin(order, cycles, count):
    """Spectrum bin of a harmonic; those above Nyquist fold back."""
    index = (order * cycles) % count
    return count - index if index > count // 2 else index


def thd_db(values, cycles, harmonics=HARMONICS):
    count = len(values)
    spectrum, fundamental = lines(values, cycles)

    power = 0.0
    for order in range(2, harmonics + 1):
        power += spectrum[harmonic_bin(order, cycles, count)] ** 2
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / fundamental**2)


def harmonic_db(values, cycles, order):
    """Level of one harmonic below the fundamental."""
    spectrum, fundamental = lines(values, cycles)
    level = spectrum[harmonic_bin(order, cycles, len(values))]
    if level <= 0:
        return -math.inf
    return 20 * math.log10(level / fundamental)


def sfdr_db(values, cycles):
    """Fundamental over the largest other line of the spectrum, DC left out."""
    spectrum, fundamental = lines(values, cycles)
    spurs = np.delete(spectrum[1:], cycles - 1)
    spur = float(np.max(spurs))
    if spur <= 0:
        return math.inf
    return 20 * math.log10(fundamental / spur)


def worst(figures):
    """Probe and figure of the highest THD, the least linear of the probes."""
    if not figures:
        raise ThdError("no record to judge")
    name = max(figures, key=lambda probe: figures[probe])
    return name, figures[name]


def probes(records, folder):
    """Map each probe name to its record, from NAME=PATH or from the run folder."""
    if not records:
        if not folder:
            raise ThdError("no record given and SIGNOFF_DIR is not set")
        return {name: os.path.join(folder, f"thd_{name}.dat") for name in DEFAULT_PROBES}

    paths = {}
    for record in records:
        name, _, path = record.partition("=")
        if not name.isidentifier() or not path:
            raise ThdError(f"record {record!r} is not NAME=PATH")
        if name in paths:
            raise ThdError(f"probe {name} given twice")
        paths[name] = path
    return paths


def main(argv):
    parser = argparse.ArgumentParser(description="THD of coherent records, one for each probe")
    parser.add_argument("records", nargs="*", metavar="NAME=PATH")
    parser.add_argument("--fin", type=float, default=None)
    args = parser.parse_args(argv[1:])

    fin = args.fin
    if fin is None:
        text = os.environ.get("SIGNOFF_FIN")
        if text is None:
            print("thd.py: no --fin and SIGNOFF_FIN is not set", file=sys.stderr)
            return 2
        fin = float(text)

    # Every record is read before anything is printed
    try:
        paths = probes(args.records, os.environ.get("SIGNOFF_DIR"))
        figures = {}
        for name, path in paths.items():
            try:
                values, cycles = coherent_record(*load(path), fin)
                figures[name] = thd_db(values, cycles)
            except ThdError as error:
                raise ThdError(f"probe {name}: {error}")
        _, result = worst(figures)
    except ThdError as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1

    for name, figure in figures.items():
        print(f"thd_{name}_db = {figure:.3f}")
    print(f"thd_db = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
