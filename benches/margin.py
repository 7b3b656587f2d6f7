#!/usr/bin/env python3
#==============================================================================
# margin.py    Phase margin and unity-gain frequency from a loop gain
#==============================================================================
"""The loop gain T is defined so that the closed loop is A/(1+T). The phase margin
is taken at every unity crossing of |T| and the worst is kept, and the unity-gain
frequency is the lowest crossing. The phase is unwrapped from its low-frequency
value near zero, and the margin is its distance to the nearer of -180 and +180
degrees. A loop whose phase leads past 45 degrees has no margin to report.
"""

import math
import os
import sys

import numpy as np

import columns


LEAD_LIMIT = 45.0


class MarginError(Exception):
    pass


def load(path):
    data = columns.read(path, 3, MarginError)
    if len(data) < 3:
        raise MarginError(f"{path}: too few points ({len(data)})")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MarginError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def crossings(frequency, gain):
    """Frequency, unwrapped phase and margin of every unity crossing of |T|."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)

    # Negative feedback means T is large, positive and real at low frequency
    if magnitude[0] <= 1.0:
        raise MarginError("loop gain is below unity at the first point")
    if gain[0].real <= 0 or abs(math.degrees(np.angle(gain[0]))) > 45.0:
        raise MarginError("loop gain at the first point is not positive (wrong sign or probe)")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log10(magnitude)
    logf = np.log10(frequency)

    found = []
    for i in range(len(level) - 1):
        if (level[i] > 0) != (level[i + 1] > 0) or level[i + 1] == 0:
            share = level[i] / (level[i] - level[i + 1])
            at_logf = logf[i] + share * (logf[i + 1] - logf[i])
            at_phase = phase[i] + share * (phase[i + 1] - phase[i])
            found.append((10 ** at_logf, at_phase, 180.0 - abs(at_phase)))

    if not found:
        raise MarginError("no unity crossing within the sweep")
    return found, phase


def unity_gain_frequency(frequency, gain):
    """The lowest unity crossing, which needs no phase margin to exist."""
    found, _ = crossings(frequency, gain)
    return min(f for f, _, _ in found)


def margins(frequency, gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz)."""
    found, phase = crossings(frequency, gain)

    # A phase that leads well past zero below the crossings comes from a
    # right-half-plane pole of the open loop, where no phase margin applies.
    last = max(f for f, _, _ in found)
    lead = float(np.max(phase[np.asarray(frequency) <= last]))
    if lead > LEAD_LIMIT:
        raise MarginError(f"the phase leads by {lead:.1f} deg below the unity crossing, "
                          "so the open loop has a right-half-plane pole and no phase margin applies")

    ugf = min(f for f, _, _ in found)
    pm = min(margin for _, _, margin in found)
    return pm, ugf


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("margin.py: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "loop.dat")
    try:
        pm, ugf = margins(*load(path))
    except MarginError as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.3f}")
    print(f"ugf_mhz = {ugf / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
