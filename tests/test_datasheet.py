#==============================================================================
# test_datasheet.py    Datasheet picks, source tags, spectrum and inputs
#==============================================================================
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"


#------------------------------------------------------------------------------
# Typical and worst
#------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum(order):
    points = [(63.4, "tt_1v8_27"), (58.6, "ff_1v9_m40")][::order]
    assert datasheet.worst_point(points, 55, None) == (58.6, "ff_1v9_m40")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum(order):
    points = [(66.0, "ff_1v9_105"), (126.0, "ss_1v7_105")][::order]
    assert datasheet.worst_point(points, None, 250) == (126.0, "ss_1v7_105")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_limits_is_nearer_one(order):
    high_side = [(1.205, "ff_1v9_105"), (0.861, "ss_1v7_m40")][::order]
    assert datasheet.worst_point(high_side, 0.8, 1.25) == (1.205, "ff_1v9_105")
    low_side = [(1.10, "ff_1v9_105"), (0.83, "ss_1v7_m40")][::order]
    assert datasheet.worst_point(low_side, 0.8, 1.25) == (0.83, "ss_1v7_m40")


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_worst_at_typical_corner(order):
    points = [(63.281, "tt_1v8_27 vcm=0.3"), (63.414, "tt_1v8_27 vcm=0.7"),
              (58.59, "ff_1v9_m40 vcm=0.3")][::order]
    assert datasheet.typical_point(points, 55, None) == (63.281, "tt_1v8_27 vcm=0.3")


def test_typical_absent_off_typical_corner():
    points = [(2.67, "ss_1v7_m40 tramp=0.0001 sample 30")]
    assert datasheet.typical_point(points, None, 10) is None
    assert datasheet.worst_point([], None, 10) is None


def test_typical_and_worst_from_values_file():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    settling = datasheet.points_of(values, "settling")
    assert datasheet.typical_point(settling, None, 250) == (93.51, "tt_1v8_27 vmid=0.85 vstep=0.5")
    assert datasheet.worst_point(settling, None, 250) == (126.03, "ss_1v7_105 vmid=0.85 vstep=0.5")
    offset = datasheet.points_of(values, "offset_sigma")
    assert datasheet.typical_point(offset, None, 3)[0] == 2.5547


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_margin_names_its_folder(order):
    rows = [("phase_margin", "tt_1v8_27 cload=2.5e-12 vcm=0.3", 63.281, "deg", "configured"),
            ("phase_margin", "ff_1v9_m40 cload=2.5e-12 vcm=0.7", 58.789, "deg", "configured"),
            ("phase_margin", "ff_1v9_m40 cload=2.5e-12 vcm=0.3", 58.59, "deg", "configured"),
            ("ugf", "ss_1v7_m40 cload=2.5e-12 vcm=0.7", 23.474, "MHz", "configured")][::order]
    value, where = datasheet.worst_point(datasheet.points_of(rows, "phase_margin"), 55, None)
    assert value == 58.59
    assert datasheet.folder_of(where) == "ff_1v9_m40_cload_2.5e-12_vcm_0.3"


#------------------------------------------------------------------------------
# Source tags
#------------------------------------------------------------------------------

def tag(name, figure, netlist):
    spec = {"name": name, "figure": figure}
    return datasheet.source_of(spec, [(name, "tt_1v8_27", 1.0, "", netlist)], RUN)


def test_source_from_netlist_column():
    assert tag("thd", "thd.thd_db", "schematic") == "schematic"
    assert tag("core_ugf", "loopgain.ugf_mhz", "layout") == "extracted"
    assert tag("ugf", "loopgain.ugf_mhz", "extracted") == "extracted"


def test_source_of_configured_bench_reads_its_run():
    assert tag("ugf", "loopgain.ugf_mhz", "configured") == "extracted"
    assert tag("rz_tracking", "rz_track.rz_gm6", "configured") == "schematic"
    assert tag("adc_switch_0v3", "adc_switch.ron_0v3_kohm", "configured") == "schematic"


def test_source_of_model_rows():
    spec = {"name": "model_sfdr", "figure": "model.sfdr_db"}
    assert datasheet.source_of(spec, [], RUN) == "model"
    spec = {"name": "model_ugf", "figure": "model.ugf_error_pct"}
    assert datasheet.source_of(spec, [], RUN) == "model against extracted"


def test_source_unknown_netlist_fails():
    with pytest.raises(DatasheetError, match="unknown netlist"):
        tag("thd", "thd.thd_db", "guessed")


def test_source_without_run_folder_fails():
    with pytest.raises(DatasheetError, match="no run folder"):
        tag("dc_gain", "dcgain.a0_db", "configured")


#------------------------------------------------------------------------------
# Spectrum
#------------------------------------------------------------------------------

def record(harmonics, cycles=4, count=4096):
    t = np.arange(count) / count * cycles
    v = 0.85 + 0.5 * np.sin(2 * np.pi * t)
    for order, level_db in harmonics.items():
        v += 0.5 * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * t + 0.7)
    return v


def test_planted_harmonics_read_at_their_level():
    _, level, marks = datasheet.spectrum(record({2: -90.0, 3: -70.0}), 4)
    found = {order: dbc for order, _, dbc in marks}
    assert found[2] == pytest.approx(-90.0, abs=0.05)
    assert found[3] == pytest.approx(-70.0, abs=0.05)
    assert level[4] == pytest.approx(0.0, abs=1e-9)
    assert [index for order, index, _ in marks][:2] == [8, 12]


def test_harmonic_of_twice_the_amplitude_reads_6_db_higher():
    _, _, marks = datasheet.spectrum(record({3: -70.0 + 20 * np.log10(2)}), 4)
    assert marks[1][2] == pytest.approx(-63.98, abs=0.05)


def test_spectrum_of_a_record_without_fundamental_fails():
    with pytest.raises(DatasheetError):
        datasheet.spectrum(np.full(4096, 0.85), 4)


#------------------------------------------------------------------------------
# Missing and garbled inputs
#------------------------------------------------------------------------------

def test_garbled_values_line_fails():
    with pytest.raises(DatasheetError, match=r"datasheet_values_garbled.csv:3"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_values_line_with_missing_field_fails():
    with pytest.raises(DatasheetError, match="expected 5 fields"):
        datasheet.read_values(CASES / "datasheet_values_short.csv")


def test_garbled_table_row_fails():
    with pytest.raises(DatasheetError, match="expected 8 cells"):
        datasheet.read_table(CASES / "datasheet_table_garbled.md")


def test_missing_table_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    status = datasheet.main(["datasheet.py", "--run", str(tmp_path), "--out",
                             str(tmp_path / "datasheet.md")])
    assert status != 0
    assert "table.md: missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_sweeps_summary_is_read():
    rows = datasheet.read_sweeps_file(CASES / "datasheet_summary.csv")
    assert [row["corner"] for row in rows] == ["tt_1v8_27", "ss_1v7_m40"]
    assert rows[1]["sfdr_db"] == 80.1


def test_garbled_sweeps_summary_fails():
    with pytest.raises(DatasheetError, match="sfdr_db"):
        datasheet.read_sweeps_file(CASES / "datasheet_summary_garbled.csv")


def test_missing_sweeps_name_make_sweeps(tmp_path):
    with pytest.raises(DatasheetError, match="make sweeps"):
        datasheet.read_sweeps(tmp_path)


def test_missing_model_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_model_parameters(tmp_path / "model")


def test_model_parameter_that_is_not_a_number_fails(tmp_path):
    corner = tmp_path / "model" / "tt_1v8_27"
    corner.mkdir(parents=True)
    (corner / "model_params.json").write_text('{"corner": "tt_1v8_27", "gm1": "fast"}')
    with pytest.raises(DatasheetError, match="gm1"):
        datasheet.read_model_parameters(tmp_path / "model")


def test_model_parameters_are_read(tmp_path):
    corner = tmp_path / "model" / "ss_1v7_m40"
    corner.mkdir(parents=True)
    (corner / "model_params.json").write_text('{"corner": "ss_1v7_m40", "gm6": 3.1e-3, "rz": 320}')
    assert datasheet.read_model_parameters(tmp_path / "model") == {
        "ss_1v7_m40": {"gm6": 3.1e-3, "rz": 320.0}}


def test_failed_sweep_keeps_its_row(tmp_path):
    path = tmp_path / "summary.csv"
    header = open(CASES / "datasheet_summary.csv").readline()
    path.write_text(header + "ff_1v9_105,1.0,100000.0,65536,,,,,,failed: no card,make sweeps of test case\n")
    rows = datasheet.read_sweeps_file(path)
    assert rows[0]["thd_db"] is None and rows[0]["status"] == "failed: no card"
    path.write_text(header + "ff_1v9_105,1.0,100000.0,65536,,,,,,met,make sweeps of test case\n")
    with pytest.raises(DatasheetError, match="thd_db"):
        datasheet.read_sweeps_file(path)


def test_model_followers_are_read(tmp_path):
    corner = tmp_path / "model" / "tt_1v8_27"
    corner.mkdir(parents=True)
    (corner / "model_params.json").write_text(
        '{"corner": "tt_1v8_27", "gm1": 2e-4, "followers": {"0.3": {"ugf_model": 31e6, '
        '"ugf_transistors": 30e6}, "0.7": {"ugf_model": 29e6, "ugf_transistors": 30e6}}}')
    assert datasheet.read_model_followers(tmp_path / "model") == {
        "tt_1v8_27": {0.3: (31e6, 30e6), 0.7: (29e6, 30e6)}}


def test_model_without_followers_fails(tmp_path):
    corner = tmp_path / "model" / "tt_1v8_27"
    corner.mkdir(parents=True)
    (corner / "model_params.json").write_text('{"corner": "tt_1v8_27", "gm1": 2e-4}')
    with pytest.raises(DatasheetError, match="no follower"):
        datasheet.read_model_followers(tmp_path / "model")
    (corner / "model_params.json").write_text(
        '{"corner": "tt_1v8_27", "followers": {"0.3": {"ugf_model": 31e6}}}')
    with pytest.raises(DatasheetError, match="two UGF"):
        datasheet.read_model_followers(tmp_path / "model")


#------------------------------------------------------------------------------
# LEF pins
#------------------------------------------------------------------------------

LEF_CASES = CASES / "datasheet_lef"


def test_lef_pins_and_size_are_read():
    size, pins = datasheet.read_lef(LEF_CASES / "macro.lef")
    assert size == (100.0, 50.0)
    assert pins["vin"] == [("met4", (10.0, 48.0, 11.0, 50.0))]
    assert [layer for layer, _ in pins["vss"]] == ["met2", "met1"]


def test_lef_obstruction_is_not_a_pin():
    _, pins = datasheet.read_lef(LEF_CASES / "macro.lef")
    assert set(pins) == {"vin", "vss"}


def test_pin_edges():
    size = (100.0, 50.0)
    assert datasheet.pin_edge((10.0, 48.0, 11.0, 50.0), size) == "top"
    assert datasheet.pin_edge((0.0, 20.0, 4.0, 22.0), size) == "left"
    assert datasheet.pin_edge((98.0, 20.0, 100.0, 22.0), size) == "right"
    assert datasheet.pin_edge((10.0, 0.0, 11.0, 2.0), size) == "bottom"
    assert datasheet.pin_edge((10.0, 10.0, 11.0, 12.0), size) == "inside"
    assert datasheet.pin_edge((0.0, 0.0, 100.0, 2.0), size) == "left, bottom, right"


def test_garbled_lef_rect_fails():
    with pytest.raises(DatasheetError, match="unreadable RECT"):
        datasheet.read_lef(LEF_CASES / "garbled.lef")


def test_lef_without_size_fails():
    with pytest.raises(DatasheetError, match="no SIZE"):
        datasheet.read_lef(LEF_CASES / "no_size.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_lef(tmp_path / "capnull.lef")


#------------------------------------------------------------------------------
# Model against transistors in the channel
#------------------------------------------------------------------------------

def write_report(folder, corner, channel):
    path = folder / corner / "model_params.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": corner, "channel": channel}))


def test_channel_sfdr_is_read(tmp_path):
    write_report(tmp_path, "tt_1v8_27", {"sfdr_model_db": 87.5, "sfdr_transistors_db": 85.95})
    write_report(tmp_path, "ff_1v9_105", {"sfdr_model_db": 92.45, "sfdr_transistors_db": 84.31})
    found = datasheet.read_model_channel(tmp_path)
    assert found == {"tt_1v8_27": (87.5, 85.95), "ff_1v9_105": (92.45, 84.31)}


def test_channel_sfdr_without_transistors_keeps_none(tmp_path):
    write_report(tmp_path, "ff_1v9_m40", {"sfdr_model_db": 90.3})
    assert datasheet.read_model_channel(tmp_path) == {"ff_1v9_m40": (90.3, None)}


def test_channel_sfdr_missing_fails(tmp_path):
    write_report(tmp_path, "tt_1v8_27", {"hd2_model_dbc": -90.0})
    with pytest.raises(DatasheetError, match="no channel SFDR"):
        datasheet.read_model_channel(tmp_path)


def test_channel_sfdr_not_a_number_fails(tmp_path):
    write_report(tmp_path, "tt_1v8_27", {"sfdr_model_db": "high"})
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_model_channel(tmp_path)
