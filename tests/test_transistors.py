import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("transistors", os.path.join(ROOT, "flow", "transistors.py"))
transistors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transistors)

SPICE = """* two cells
.SUBCKT sg13g2_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
+ ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_nand2_1 A B Y VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos
XN1 n1 B VSS VSS sg13_lv_nmos
XP0 Y A VDD VDD sg13_lv_pmos
XP1 Y B VDD VDD sg13_lv_pmos
.ends
"""

NETLIST = """module top (a, y);
 sg13g2_inv_1 _1_ (.A(a),
    .Y(n));
 sg13g2_nand2_1 _2_ (.A(n), .B(a), .Y(y));
 sg13g2_inv_1 \\x$_DFF_ (.A(y), .Y(z));
endmodule
"""


def test_cell_transistors_counts_device_lines_not_continuations():
    assert transistors.cell_transistors(SPICE) == {"sg13g2_inv_1": 2, "sg13g2_fill_1": 0, "sg13g2_nand2_1": 4}


def test_netlist_cells_counts_instances():
    assert transistors.netlist_cells(NETLIST) == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 1}
