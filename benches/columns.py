#==============================================================================
# columns.py    Numeric columns written by ngspice's wrdata
#==============================================================================
import numpy as np


def read(path, width, error):
    """Rows of exactly `width` numbers; anything else raises `error`."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                try:
                    values = [float(field) for field in line.split()]
                except ValueError:
                    raise error(f"{path}:{number}: not a number: {line.strip()!r}")
                if len(values) != width:
                    raise error(f"{path}:{number}: expected {width} columns, found {len(values)}")
                rows.append(values)
    except OSError as failure:
        raise error(f"cannot read {path}: {failure}")

    data = np.array(rows, dtype=float).reshape(-1, width)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite value")
    return data
