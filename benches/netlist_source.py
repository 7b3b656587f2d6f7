#!/usr/bin/env python3
#==============================================================================
# netlist_source.py    Source of a bench's figures from signoff sim
#==============================================================================
"""Reads the output of one `signoff sim` bench on stdin and prints extracted or
schematic. Exits non-zero when its closing line is missing or unread.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))

from datasheet import DatasheetError, configured_source  # noqa: E402

CLOSING = re.compile(r"Not a sign-off\. (?:Schematic of (?P<cells>\w+(?:, \w+)*)"
                     r"|(?P<netlists>Extracted|Configured) netlists); runs in (?P<folder>\S+)")


class SourceError(Exception):
    pass


def source(output, bench):
    lines = [line.strip() for line in output.splitlines() if line.startswith("Not a sign-off")]
    if len(lines) != 1:
        raise SourceError(f"{bench}: expected one 'Not a sign-off' line, found {len(lines)}")
    match = CLOSING.fullmatch(lines[0])
    if not match:
        raise SourceError(f"{bench}: unread line {lines[0]!r}")
    if match["cells"]:
        return "schematic"

    # Drawn cells only, but the deck can still define a block from its schematic
    try:
        return configured_source(ROOT / match["folder"] / bench)
    except DatasheetError as failure:
        raise SourceError(f"{bench}: {failure}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: netlist_source.py BENCH < signoff-sim-output")
    try:
        print(source(sys.stdin.read(), sys.argv[1]))
    except SourceError as failure:
        sys.exit(f"netlist_source: {failure}")


if __name__ == "__main__":
    main()
