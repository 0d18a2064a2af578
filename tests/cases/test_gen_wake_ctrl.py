import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "cells"))
import gen_wake_ctrl  # noqa: E402

CELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """module wake_ctrl (clk,
    filter_trim,
    rst_n);
 input clk;
 output [1:0] filter_trim;
 input rst_n;

 wire \\count[0] ;
 wire net1;

 sg13g2_inv_1 _1_ (.A(\\count[0] ),
    .Y(net1));
 sg13g2_dfrbpq_1 \\count[0]$_DFF_ (.RESET_B(rst_n),
    .D(net1),
    .Q(\\count[0] ),
    .CLK(clk));
 sg13g2_inv_1 _2_ (.A(net1),
    .Y(filter_trim[1]));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 count\\[0\\]
*2 net1
*3 clk
*4 rst_n
*5 filter_trim\\[1\\]

*D_NET *1 0.0021
*D_NET *2 0.0005
*D_NET *3 0.004
*D_NET *4 0.001
*D_NET *5 0.003
"""


def generate(netlist=NETLIST, spef=SPEF, cells=CELLS):
    return gen_wake_ctrl.write_spice(netlist, spef, cells, "a test netlist")


def test_ports_pins_and_wire_load():
    text = generate()
    lines = text.splitlines()
    assert ".subckt wake_ctrl clk filter_trim0 filter_trim1 rst_n dvdd vss" in lines
    # pin order follows the kit's subcircuit, not the Verilog connection order
    assert "Xcount0__DFF_ count0 clk net1 rst_n dvdd vss sg13g2_dfrbpq_1" in lines
    assert "X_1_ net1 count0 dvdd vss sg13g2_inv_1" in lines
    assert "X_2_ filter_trim1 net1 dvdd vss sg13g2_inv_1" in lines
    # 0.0021 pF is 2.1 fF, not 2100 fF or 0.0021 fF
    assert "XW_count0 count0 vss cparasitic c=2.100f" in lines
    assert "XW_net1 net1 vss cparasitic c=0.500f" in lines


def test_open_output_gets_its_own_node():
    assert "Xclkload0 open_clkload0_Y clk dvdd vss sg13g2_inv_1" in generate().splitlines()


def test_capacitance_unit_in_femtofarads():
    text = generate(spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert "XW_count0 count0 vss cparasitic c=0.002f" in text.splitlines()


def test_open_input_fails():
    netlist = NETLIST.replace(" sg13g2_inv_1 _2_ (.A(net1),\n    .Y(filter_trim[1]));", " sg13g2_inv_1 _2_ (.Y(filter_trim[1]));")
    with pytest.raises(ValueError, match="input A"):
        generate(netlist=netlist)


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        generate(cells=CELLS.replace("sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2"))


def test_net_missing_from_spef_fails():
    with pytest.raises(ValueError, match="net1 is not in the SPEF"):
        generate(spef=SPEF.replace("*D_NET *2 0.0005\n", ""))


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        generate(spef="")
    with pytest.raises(ValueError):
        generate(netlist=NETLIST.replace("(.A(net1),", "(.A(net1)"))
    with pytest.raises(ValueError):
        generate(netlist="module wake_ctrl (clk);\nendmodule\n")
