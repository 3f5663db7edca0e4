import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import verilog_to_spice as generator  # noqa: E402

PORTS = "CLK EN PUMP GCLK ENQ READY VDD VSS".split()

# a netlist shaped like the stock flow's: escaped register names, fill and
# decap, an output buffer, a tie cell named after its register, an open Q_N
SMALL = r"""
module skip_ctrl(clk, en, pump, gclk, enq, ready);
  input clk; input en; input pump;
  output gclk; output enq; output ready;
  wire _1_; wire net3; wire \en_meta ; wire one;
  sg13g2_fill_2 FILLER_0_1 ();
  sg13g2_decap_4 FILLER_0_5 ();
  sg13g2_tiehi \en_meta$_DFF_PN0__1 (.L_HI(one));
  sg13g2_dfrbpq_1 \en_meta$_DFF_PN0_ (.CLK(clk), .D(one), .Q(\en_meta ), .RESET_B(en));
  sg13g2_dfrbp_1 _7_ (.CLK(clk), .D(\en_meta ), .Q(ready), .RESET_B(en));
  sg13g2_lgcp_1 icg (.CLK(clk), .GATE(_1_), .GCLK(gclk));
  sg13g2_and2_1 _5_ (.A(pump), .B(ready), .X(_1_));
  sg13g2_dfrbpq_1 _8_ (.CLK(gclk), .D(one), .Q(net3), .RESET_B(en));
  sg13g2_buf_1 output1 (.A(net3), .X(enq));
endmodule
"""


@pytest.fixture(scope="module")
def cells():
    print(f"reading the kit's cells from {generator.KIT_SPICE}")
    return generator.read_kit_cells(generator.KIT_SPICE, generator.KIT_VERILOG)


def lines_of(spice):
    return {fields[0]: fields[1:] for fields in map(str.split, spice.splitlines())
            if fields and fields[0].startswith("x")}


def test_small_netlist_in_the_kit_pin_order(cells):
    spice, registers = generator.convert(SMALL, cells, PORTS)
    print(spice)
    lines = lines_of(spice)
    assert ".subckt skip_ctrl CLK EN PUMP GCLK ENQ READY VDD VSS" in spice
    # kit order Q CLK D RESET_B VDD VSS, register named after its wire
    assert lines["xen_meta"] == ["en_meta", "CLK", "one", "EN", "VDD", "VSS", "sg13g2_dfrbpq_1"]
    # Q to a port names the register after the port; Q_N left open
    assert lines["xready"] == ["READY", "xready_Q_N_open", "CLK", "en_meta", "EN", "VDD", "VSS",
                               "sg13g2_dfrbp_1"]
    # a flow net name says nothing, so the instance keeps its own
    assert lines["x_8_"][:3] == ["net3", "GCLK", "one"]
    assert lines["xoutput1"] == ["ENQ", "net3", "VDD", "VSS", "sg13g2_buf_1"]
    assert lines["xicg"] == ["GCLK", "CLK", "_1_", "VDD", "VSS", "sg13g2_lgcp_1"]
    # the flow's tie cell beside a register keeps its own name
    assert lines["xen_meta__DFF_PN0__1"] == ["one", "VDD", "VSS", "sg13g2_tiehi"]
    assert len(lines) == 7
    assert "fill" not in spice.split(".subckt")[1] and "decap" not in spice.split(".subckt")[1]
    assert registers == {"xen_meta": "sg13g2_dfrbpq_1", "xready": "sg13g2_dfrbp_1",
                         "x_8_": "sg13g2_dfrbpq_1"}


def test_assign_joins_nets_and_constants_go_to_the_rails(cells):
    text = SMALL.replace("sg13g2_buf_1 output1 (.A(net3), .X(enq));", "assign enq = net3;")
    text = text.replace(".D(one), .Q(net3)", ".D(1'b1), .Q(net3)")
    spice, _ = generator.convert(text, cells, PORTS)
    lines = lines_of(spice)
    assert lines["x_8_"][:4] == ["ENQ", "GCLK", "VDD", "EN"]


@pytest.mark.parametrize("change, message", [
    (("sg13g2_and2_1 _5_", "sg13g2_and2_9 _5_"), "unknown cell sg13g2_and2_9"),
    (("(.A(pump), .B(ready)", "(.A(pump), .C(ready)"), "has no pin C"),
    ((".A(pump), .B(ready), ", ".A(pump), "), "input B of sg13g2_and2_1 is not connected"),
    (("output gclk;", "output gclk; output extra;"), "extra"),
    (("  sg13g2_buf_1 output1", "  sg13g2_buf_1 output1 (.A(net3)"), "expected"),
])
def test_unknown_cell_pin_or_port_fails(cells, change, message):
    old, new = change
    assert old in SMALL
    text = SMALL.replace(old, new)
    if message == "extra":
        text = text.replace("module skip_ctrl(clk,", "module skip_ctrl(extra, clk,")
    with pytest.raises(generator.NetlistError) as error:
        generator.convert(text, cells, PORTS)
    print(error.value)
    assert message in str(error.value)


def test_missing_port_and_empty_input_fail(cells):
    with pytest.raises(generator.NetlistError, match="missing from the netlist: BIAS"):
        generator.convert(SMALL, cells, PORTS + ["BIAS"])
    with pytest.raises(generator.NetlistError):
        generator.convert("", cells, PORTS)
    with pytest.raises(generator.NetlistError):
        generator.convert(SMALL[: len(SMALL) // 2], cells, PORTS)


def test_ic_check_finds_a_missing_register(cells, tmp_path):
    spice, _ = generator.convert(SMALL, cells, PORTS)
    deck = tmp_path / "state.inc"
    deck.write_text(".ic v(xdut.xclock.xlogic.xen_meta.net5)=1.2 v(xdut.xclock.xlogic.en_meta)=1.2\n")
    assert generator.check_initial_conditions(str(deck), "xdut.xclock.xlogic", spice, cells) == 2
    deck.write_text(".ic v(xdut.xclock.xlogic.xen_sync.net5)=1.2\n")
    with pytest.raises(generator.NetlistError, match="xen_sync.net5"):
        generator.check_initial_conditions(str(deck), "xdut.xclock.xlogic", spice, cells)
    deck.write_text(".ic v(xdut.xclock.xlogic.xen_meta.nothere)=1.2\n")
    with pytest.raises(generator.NetlistError, match="nothere"):
        generator.check_initial_conditions(str(deck), "xdut.xclock.xlogic", spice, cells)


def test_skip_state_reaches_the_synthesised_registers(tmp_path):
    verilog = tmp_path / "skip_ctrl.v"
    spice = tmp_path / "skip_ctrl.sp"
    print("synthesising rtl/skip_ctrl.sv with Yosys")
    environment = dict(os.environ, SKIP_CTRL_V=str(verilog))
    subprocess.run(["yosys", "-q", "-c", "scripts/synth_skip_ctrl.tcl"], cwd=ROOT, env=environment,
                   check=True)
    result = subprocess.run(
        [sys.executable, "scripts/verilog_to_spice.py", str(verilog), str(spice),
         "--ports", " ".join(PORTS), "--ic", "bench/skip_registers.inc", "--ic-prefix", "xdut.xclock.xlogic"],
        cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "14 .ic nodes found" in result.stdout
    for register in ("xen_meta", "xen_sync", "xenq", "xabove", "xbelow_1_", "xbelow_2_", "xready"):
        assert f"register {register}:" in result.stdout
