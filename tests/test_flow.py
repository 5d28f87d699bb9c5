"""Flow reports and the standard-cell netlist"""

import pytest

from catapulse import flow

CASES = flow.ROOT / "tests" / "cases"
LIBRARY = "/kit/sg13g2_stdcell.spice"


def case(name):
    return (CASES / name).read_text()


# routing and antenna lines

def test_route_clean_takes_last_drt_line():
    text = case("flow_route_clean.log")
    assert flow.route_violations(text) == 0
    assert flow.antenna_violations(text) == 0


def test_route_dirty_counts():
    text = case("flow_route_dirty.log")
    assert flow.route_violations(text) == 3
    assert flow.antenna_violations(text) == 1


def test_route_garbled_raises():
    text = case("flow_route_garbled.log")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_violations(text)
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.antenna_violations(text)


def test_route_stopped_raises():
    text = case("flow_route_stopped.log")
    with pytest.raises(flow.FlowError, match="no DRT-0199"):
        flow.route_violations(text)
    with pytest.raises(flow.FlowError, match="no ANT-0002"):
        flow.antenna_violations(text)


def test_route_empty_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# timing run

def test_sta_clean():
    values = flow.parse_sta(case("flow_sta_clean.log"))
    assert values["setup_slow"] == pytest.approx(1.3693)
    assert values["hold_fast"] == pytest.approx(302.1811)
    assert values["unrouted"] == 0
    assert values["cells"] == 13
    assert values["area_um2"] == pytest.approx(152.41, abs=0.01)
    assert values["inputs_checked"] == 1
    assert values["inputs_unchecked"] == 0


def test_sta_without_timed_register_raises():
    text = case("flow_sta_clean.log").replace("inputs_checked 1", "inputs_checked 0")
    with pytest.raises(flow.FlowError, match="no register input"):
        flow.parse_sta(text)


@pytest.mark.parametrize("name, message", [
    ("flow_sta_missing.log", "printed no hold_fast"),
    ("flow_sta_garbled.log", "cannot read the timing line"),
    ("flow_sta_unconstrained.log", "no constrained path"),
    ("flow_sta_error.log", "reported an error"),
])
def test_sta_bad_report_raises(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_sta(case(name))


def test_sta_empty_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_sta("")


# SPICE netlist

def netlist():
    design = flow.parse_verilog(case("flow_final.v"))
    cells = flow.read_subckts(case("flow_cells.spice"))
    return design, cells


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_subckts_read_continuations_and_empty_cells():
    cells = flow.read_subckts(case("flow_cells.spice"))
    assert cells["sg13g2_mux2_1"]["pins"] == ["X", "A0", "A1", "S", "VDD", "VSS"]
    assert cells["sg13g2_antennanp"]["devices"] == 2
    assert cells["sg13g2_fill_2"]["devices"] == 0


def test_verilog_ports_and_escaped_names():
    design, _ = netlist()
    assert design["name"] == "ppm_logic"
    assert design["ports"]["fire"] == "output"
    names = [name for _, name, _ in design["instances"]]
    assert "\\bit_q$_DFF_NP0_" in names


def test_spice_maps_pins_by_name():
    design, cells = netlist()
    text = flow.write_spice(design, cells, LIBRARY)
    lines = instance_lines(text)
    assert lines["x_3_"] == ["fire", "rose", "fell", "bit_q", "vdd", "vss", "sg13g2_mux2_1"]
    assert lines["xbit_q__DFF_NP0_"] == ["bit_q", "net1", "data", "_0_", "vdd", "vss", "sg13g2_dfrbpq_1"]
    assert lines["xANTENNA_1"] == ["data", "vdd", "vss", "sg13g2_antennanp"]


def test_spice_header_and_fill():
    design, cells = netlist()
    text = flow.write_spice(design, cells, LIBRARY)
    assert f".include {LIBRARY}" in text
    assert ".subckt ppm_logic vdd vss pd data rose fell fire" in text
    assert "FILLER" not in text and "fill" not in text
    assert "$" not in text and "\\" not in text


def test_spice_unknown_cell_raises():
    design, cells = netlist()
    del cells["sg13g2_inv_1"]
    with pytest.raises(flow.FlowError, match="not in the kit"):
        flow.write_spice(design, cells, LIBRARY)


def test_spice_open_pin_raises():
    text = case("flow_final.v").replace(".D(data),", "")
    design = flow.parse_verilog(text)
    with pytest.raises(flow.FlowError, match="pin D"):
        flow.write_spice(design, flow.read_subckts(case("flow_cells.spice")), LIBRARY)


def test_verilog_constant_raises():
    text = case("flow_final.v").replace(".D(data)", ".D(1'b0)")
    with pytest.raises(flow.FlowError, match="connections"):
        flow.parse_verilog(text)


def test_verilog_assign_raises():
    text = case("flow_final.v").replace("endmodule", " assign fire = rose;\nendmodule")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.parse_verilog(text)


def test_verilog_cut_raises():
    text = case("flow_final.v").replace("endmodule", "")
    with pytest.raises(flow.FlowError, match="endmodule"):
        flow.parse_verilog(text)


# input hash

def test_hash_follows_inputs(tmp_path, monkeypatch):
    for name in flow.INPUTS:
        (tmp_path / name).write_text(name)
    monkeypatch.setattr(flow, "LOGIC", tmp_path)
    first = flow.input_hash()
    assert flow.input_hash() == first
    (tmp_path / "ppm_logic.sdc").write_text("set clk_period 700.0\n")
    assert flow.input_hash() != first
    (tmp_path / "flow.sh").unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.input_hash()
