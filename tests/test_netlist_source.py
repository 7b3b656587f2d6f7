#==============================================================================
# test_netlist_source.py    Source tags of make bench
#==============================================================================
import pathlib
import subprocess
import sys

import pytest

import netlist_source
from netlist_source import SourceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "netlist_source"


def source(case, bench):
    return netlist_source.source((CASES / case).read_text(), bench)


@pytest.mark.parametrize("case, bench, expected", [
    ("transfer.txt",      "transfer", "schematic"),
    ("loopgain.txt",      "loopgain", "extracted"),
    ("loopgain_core.txt", "loopgain", "extracted"),
    ("rz_track.txt",      "rz_track", "schematic"),
])
def test_known_sources(case, bench, expected):
    assert source(case, bench) == expected


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "unread line"),
    ("missing.txt", "found 0"),
])
def test_unread_output_fails(case, message):
    with pytest.raises(SourceError, match=message):
        source(case, "transfer")


def test_configured_without_run_folder_fails():
    with pytest.raises(SourceError, match="no run folder"):
        source("loopgain.txt", "thd")


def test_command_exits_non_zero_on_garbled_output():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "netlist_source.py"), "transfer"],
                            input=(CASES / "garbled.txt").read_text(), capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unread line" in result.stderr
