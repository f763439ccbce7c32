from pathlib import Path

import pytest

from burstamp import gate_netlist

CASES = Path(__file__).parent / "cases"


def convert(tmp_path, verilog_text=None):
    verilog = CASES / "gate_netlist.v"
    if verilog_text is not None:
        verilog = tmp_path / "netlist.v"
        verilog.write_text(verilog_text)
    output = tmp_path / "out.spice"
    gate_netlist.main([str(verilog), str(CASES / "gate_netlist_kit.spice"), str(output)])
    return output.read_text().splitlines()


def test_pins_follow_the_kit_order_with_wells_on_the_rails(tmp_path):
    lines = convert(tmp_path)
    assert lines[1] == ".subckt pair A CLK RESET_B Y VPWR VGND"
    assert "xnet1 A VGND VGND VPWR VPWR net0 sky130_fd_sc_hd__inv_1" in lines
    assert "xstate_reg_0 CLK net0 RESET_B VGND VGND VPWR VPWR Y sky130_fd_sc_hd__dfrtp_1" in lines


def test_assign_is_refused(tmp_path):
    text = (CASES / "gate_netlist.v").read_text().replace("endmodule", "  assign Y = A;\nendmodule")
    with pytest.raises(ValueError, match="assign"):
        convert(tmp_path, text)


def test_open_pin_is_refused(tmp_path):
    text = (CASES / "gate_netlist.v").read_text().replace("    .RESET_B(RESET_B)\n", "")
    text = text.replace(".Q(Y),", ".Q(Y)")
    with pytest.raises(ValueError, match="open"):
        convert(tmp_path, text)


def test_unknown_cell_is_refused(tmp_path):
    text = (CASES / "gate_netlist.v").read_text().replace("inv_1", "inv_16")
    with pytest.raises(ValueError, match="not in the kit"):
        convert(tmp_path, text)
