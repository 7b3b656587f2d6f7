#==============================================================================
# test_op_margin.py    Saturation margin extractor against known records
#==============================================================================
import io
import pathlib

import pytest

import op_margin

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"

NETLIST = """* channel under test
.subckt amp vdd vss in out
xsink  tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xload  out  bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 $ load
xsw    out  on   tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xres   out  vss  vss      sky130_fd_pr__res_high_po w=0.69 l=10
.ends amp
.subckt top vdd vss in out
xamp vdd vss in out amp
.ends top
xdut vdd 0 in out top
.control
print v(out)
.endc
"""

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def record(path, model, vds, vdsat, vgs=0.8, current=1e-5):
    values = {"vds": vds, "vgs": vgs, "vdsat": vdsat, "id": current}
    return "".join(f"@m.{path}.m{model}[{name}] = {value:.10e}\n" for name, value in values.items())


def records(levels):
    """levels: {vin: (vout, [(path, model, vds, vdsat)])}."""
    text = ""
    for level, (output, devices) in levels.items():
        text += f"op_margin: vin = {level}\nop_margin: vout = {output}\n"
        for path, model, vds, vdsat in devices:
            text += record(path, model, vds, vdsat)
    return text


def devices():
    return op_margin.channel_devices(*op_margin.read_netlist([NETLIST]))


def write(tmp_path, text, name="devices.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Netlist
def test_devices_come_from_the_netlist():
    found = devices()
    assert sorted(found) == ["xdut.xamp.xload", "xdut.xamp.xsink", "xdut.xamp.xsw"]
    assert found["xdut.xamp.xload"] == ("amp", "xload", PFET)
    assert found["xdut.xamp.xsink"] == ("amp", "xsink", NFET)


def test_probe_lines_name_every_parameter():
    lines = op_margin.probe_lines(devices())
    assert len(lines) == 3
    assert lines[0] == (f"print @m.xdut.xamp.xload.m{PFET}[vds] @m.xdut.xamp.xload.m{PFET}[vgs] "
                        f"@m.xdut.xamp.xload.m{PFET}[vdsat] @m.xdut.xamp.xload.m{PFET}[id] >> devices.txt")


def test_unknown_subcircuit_fails():
    with pytest.raises(op_margin.MarginError, match="not in the netlist"):
        op_margin.channel_devices(*op_margin.read_netlist([NETLIST.replace("xamp vdd vss in out amp", "xamp vdd vss in out ampx")]))


def test_committed_deck_probes_every_device():
    names = ["capnull.spice", "capnull_core.spice", "capnull_bias.spice", "capnull_stage1.spice",
             "capnull_stage2.spice", "capnull_comp.spice", "capnull_divider.spice", "capnull_ready.spice",
             "capnull_enable.spice", "capnull_monitor.spice"]
    deck = (ROOT / "benches" / "op_margin.sp").read_text()
    texts = [deck] + [(ROOT / "spice" / name).read_text() for name in names]
    expected = op_margin.probe_lines(op_margin.channel_devices(*op_margin.read_netlist(texts)))
    probes = [line.strip() for line in deck.splitlines() if line.strip().startswith("print @m.")]
    assert probes == expected


# Margins
def test_known_margins_and_pfet_sign():
    text = records({0.15: (0.301, [
        ("xdut.xamp.xsink", NFET, 0.50, 0.20),
        ("xdut.xamp.xload", PFET, -0.60, -0.25),
        ("xdut.xamp.xsw", NFET, 0.01, 0.30),
    ])})
    results = op_margin.evaluate(devices(), {0.15: (0.301, _measured(text))}, roles={})
    output, rows, worst = results[0.15]
    margins = {row[0]: row[5] for row in rows}
    assert margins["xdut.xamp.xsink"] == pytest.approx(0.30)
    assert margins["xdut.xamp.xload"] == pytest.approx(0.35)
    assert margins["xdut.xamp.xsw"] == pytest.approx(-0.29)
    assert worst["amp"] == ("xdut.xamp.xsw", pytest.approx(-0.29))


def test_pfet_margin_is_the_same_in_either_sign_convention():
    assert op_margin.margin(-0.60, -0.25) == pytest.approx(op_margin.margin(0.60, 0.25))
    assert op_margin.margin(0.60, 0.25) == pytest.approx(0.35)


@pytest.mark.parametrize("first, second", [(0.10, 0.30), (0.30, 0.10)])
def test_worst_is_the_least_margin_in_either_order(first, second):
    measured = _measured(records({0.7: (1.4, [
        ("xdut.xamp.xsink", NFET, first + 0.2, 0.2),
        ("xdut.xamp.xload", PFET, second + 0.2, 0.2),
        ("xdut.xamp.xsw", NFET, 0.9, 0.2),
    ])}))
    _, _, worst = op_margin.evaluate(devices(), {0.7: (1.4, measured)}, roles={})[0.7]
    expected = "xdut.xamp.xsink" if first < second else "xdut.xamp.xload"
    assert worst["amp"][0] == expected
    assert worst["amp"][1] == pytest.approx(0.10)


def test_role_keeps_a_device_out_of_the_worst():
    measured = _measured(records({0.15: (0.3, [
        ("xdut.xamp.xsink", NFET, 0.5, 0.2),
        ("xdut.xamp.xload", PFET, 0.6, 0.2),
        ("xdut.xamp.xsw", NFET, 0.0, 0.3),
    ])}))
    roles = {("amp", "xsw"): "switch"}
    _, rows, worst = op_margin.evaluate(devices(), {0.15: (0.3, measured)}, roles=roles)[0.15]
    assert worst["amp"] == ("xdut.xamp.xsink", pytest.approx(0.3))
    assert [row[6] for row in rows if row[0] == "xdut.xamp.xsw"] == ["switch"]


def test_role_for_a_device_not_in_the_netlist_fails():
    with pytest.raises(op_margin.MarginError, match="has a role"):
        op_margin.evaluate(devices(), {}, roles={("amp", "xgone"): "switch"})


def test_report_figures(tmp_path):
    text = records({
        0.15: (0.3012, [("xdut.xamp.xsink", NFET, 0.5, 0.2), ("xdut.xamp.xload", PFET, 0.6, 0.2), ("xdut.xamp.xsw", NFET, 0.4, 0.2)]),
        0.70: (1.3990, [("xdut.xamp.xsink", NFET, 0.3, 0.2), ("xdut.xamp.xload", PFET, 0.6, 0.2), ("xdut.xamp.xsw", NFET, 0.4, 0.2)]),
    })
    results = op_margin.evaluate(devices(), op_margin.read_records(write(tmp_path, text)), roles={})
    out = io.StringIO()
    op_margin.report(results, out)
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)
    assert float(figures["margin_amp_0v15"]) == pytest.approx(0.2)
    assert float(figures["margin_amp_0v70"]) == pytest.approx(0.1)
    assert float(figures["margin_worst_0v70"]) == pytest.approx(0.1)
    assert float(figures["vout_error_0v15_mv"]) == pytest.approx(1.2)
    assert float(figures["vout_error_0v70_mv"]) == pytest.approx(-1.0)


# Bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(op_margin.MarginError, match="cannot read"):
        op_margin.read_records(tmp_path / "devices.txt")


def test_garbled_records_fail():
    with pytest.raises(op_margin.MarginError, match="not a number"):
        op_margin.read_records(CASES / "op_margin_garbled.txt")


def test_record_before_any_level_fails(tmp_path):
    with pytest.raises(op_margin.MarginError, match="not a device record"):
        op_margin.read_records(write(tmp_path, record("xdut.xamp.xsink", NFET, 0.5, 0.2)))


def test_missing_output_level_fails(tmp_path):
    text = "op_margin: vin = 0.15\n" + record("xdut.xamp.xsink", NFET, 0.5, 0.2)
    with pytest.raises(op_margin.MarginError, match="no output level"):
        op_margin.read_records(write(tmp_path, text))


def test_empty_file_fails(tmp_path):
    with pytest.raises(op_margin.MarginError, match="no records"):
        op_margin.read_records(write(tmp_path, ""))


def test_device_left_out_fails():
    measured = _measured(records({0.15: (0.3, [("xdut.xamp.xsink", NFET, 0.5, 0.2), ("xdut.xamp.xload", PFET, 0.6, 0.2)])}))
    with pytest.raises(op_margin.MarginError, match="no record for xdut.xamp.xsw"):
        op_margin.evaluate(devices(), {0.15: (0.3, measured)}, roles={})


def test_parameter_left_out_fails():
    measured = _measured(records({0.15: (0.3, [
        ("xdut.xamp.xsink", NFET, 0.5, 0.2), ("xdut.xamp.xload", PFET, 0.6, 0.2), ("xdut.xamp.xsw", NFET, 0.4, 0.2)])}))
    del measured["xdut.xamp.xsw"]["vdsat"]
    with pytest.raises(op_margin.MarginError, match="lacks vdsat"):
        op_margin.evaluate(devices(), {0.15: (0.3, measured)}, roles={})


def test_main_fails_without_records(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    (tmp_path / "cells.spice").write_text("")
    assert op_margin.main(["op_margin.py", "--folder", str(tmp_path)]) == 1


def _measured(text):
    """Device records of the single level in text."""
    parsed = {}
    for line in text.splitlines():
        match = op_margin.RECORD.match(line)
        if match:
            path, _, name, value = match.groups()
            parsed.setdefault(path, {})[name] = float(value)
    return parsed
