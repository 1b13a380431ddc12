"""Gate netlist to SPICE tests"""

from pathlib import Path

import pytest

from sar_analysis.gate_netlist import NetlistError, convert, read_cells, read_spef, read_verilog

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def tiny():
    module = read_verilog((CASES / "gate_netlist_tiny.v").read_text(), "tiny")
    cells = read_cells((CASES / "gate_netlist_cells.spice").read_text())
    caps = read_spef((CASES / "gate_netlist_tiny_spef.txt").read_text())
    text, summary = convert(module, cells, caps)
    return text.splitlines(), summary


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, f"{start!r} is on {len(found)} lines"
    return found[0]


def test_ports_in_header_order_with_buses_expanded(tiny):
    lines, summary = tiny
    assert line_of(lines, ".subckt") == ".subckt tiny a clk y q1 q0 VDD VSS"
    assert summary["ports"] == ["a", "clk", "y", "q1", "q0"]


def test_pins_in_library_order(tiny):
    lines, _ = tiny
    assert line_of(lines, "xu_nand_cell ") == "xu_nand_cell gate_enable y state_0_ VDD VSS sg13g2_nand2_1"
    assert line_of(lines, "xstate_0__DFF_ ") == "xstate_0__DFF_ state_0_ clk gate_enable VDD VDD VSS sg13g2_dfrbpq_1"


def test_bus_bit_drives_its_port(tiny):
    lines, _ = tiny
    assert line_of(lines, "xout0 ") == "xout0 q1 state_0_ VDD VSS sg13g2_buf_1"


def test_assign_joins_nets_and_ties_constants(tiny):
    lines, _ = tiny
    assert line_of(lines, "x_1_ ") == "x_1_ y a VDD VSS sg13g2_inv_1"
    assert line_of(lines, "vtie") == "vtie0 q0 VSS 0"


def test_escaped_names_take_their_wire_capacitance(tiny):
    lines, summary = tiny
    caps = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cwire")}
    assert caps == pytest.approx({"a": 0.1e-15, "gate_enable": 0.5e-15, "q1": 1e-15, "state_0_": 1.5e-15,
                                  "y": 2e-15})
    assert summary["wire_cap_f"] == pytest.approx(5.1e-15)


def test_fill_left_out_and_decap_placed(tiny):
    lines, summary = tiny
    assert summary["left_out"] == {"sg13g2_fill_1": 1}
    assert line_of(lines, "xDECAP_0 ") == "xDECAP_0 VDD VSS sg13g2_decap_4"
    assert not any("FILLER" in line for line in lines)


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        read_verilog((CASES / "gate_netlist_garbled.v").read_text(), "tiny")


def test_unknown_cell_fails():
    module = read_verilog("module tiny (a, y); input a; output y; sg13g2_foo_1 u (.A(a), .Y(y)); endmodule",
                          "tiny")
    with pytest.raises(NetlistError):
        convert(module, read_cells((CASES / "gate_netlist_cells.spice").read_text()))


def test_open_input_fails():
    module = read_verilog("module tiny (y); output y; sg13g2_inv_1 u (.Y(y), .A()); endmodule", "tiny")
    with pytest.raises(NetlistError):
        convert(module, read_cells((CASES / "gate_netlist_cells.spice").read_text()))


def test_spef_net_missing_from_netlist_fails():
    module = read_verilog((CASES / "gate_netlist_tiny.v").read_text(), "tiny")
    cells = read_cells((CASES / "gate_netlist_cells.spice").read_text())
    caps = read_spef((CASES / "gate_netlist_tiny_spef.txt").read_text())
    caps[("lost", None)] = 1e-15
    with pytest.raises(NetlistError):
        convert(module, cells, caps)
