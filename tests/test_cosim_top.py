import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import cosim_top  # noqa: E402
from verilog_to_spice import NetlistError  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")

# the routed netlist's shape: registers named after what they hold, a D from
# a gate, a reset from another register, a register on the gated clock
SMALL = r"""
module skip_ctrl(clk, en, enq, gclk, pump, ready);
  input clk; input en; output enq; output gclk; input pump; output ready;
  wire _1_; wire en_meta;
  sg13g2_and2_1 _5_ (.A(pump), .B(en_meta), .X(_1_));
  sg13g2_dfrbpq_1 \en_meta$_DFF_PN0_ (.RESET_B(en), .D(en), .Q(en_meta), .CLK(clk));
  sg13g2_dfrbpq_1 \enq$_DFF_PN0_ (.RESET_B(en), .D(en), .Q(enq), .CLK(gclk));
  sg13g2_lgcp_1 icg (.GATE(_1_), .CLK(clk), .GCLK(gclk));
  sg13g2_dfrbpq_1 \ready$_DFF_PN0_ (.RESET_B(en_meta), .D(_1_), .Q(ready), .CLK(clk));
endmodule
"""

STATE = """* registers
.ic v(xdut.xclock.xlogic.xen_meta.net5)={vdd} v(xdut.xclock.xlogic.xen_meta.net2)=0
.ic v(xdut.xclock.xlogic.xenq.net5)={vdd} v(xdut.xclock.xlogic.xenq.net2)=0
.ic v(xdut.xclock.xlogic.xready.net5)={vdd} v(xdut.xclock.xlogic.xready.net2)=0
"""

# EN high, PUMP low: the first clock edge at 20 ns clears READY from the skip state
BENCH = r"""
`timescale 1ns/1ps
module bench;
  reg clk = 0, en = 1, pump = 0;
  wire gclk, enq, ready;
  skip_ctrl_cosim top (clk, en, pump, gclk, enq, ready);
  initial begin
    #10 $display("at 10 ns: en_meta %b enq %b ready %b out %b %b %b", top.routed.en_meta,
                 top.routed.enq, top.routed.ready, gclk, enq, ready);
    #10 clk = 1;
    #5 $display("at 25 ns: en_meta %b enq %b ready %b out %b %b %b", top.routed.en_meta,
                top.routed.enq, top.routed.ready, gclk, enq, ready);
    $finish;
  end
endmodule
"""


def write_state(tmp_path, text=STATE):
    path = tmp_path / "state.inc"
    path.write_text(text)
    return str(path)


def test_state_from_the_slave_latches(tmp_path):
    print("state: net5 at VDD is 1, at 0 is 0; net2 must be its complement")
    state = cosim_top.read_state(write_state(tmp_path, STATE + ".ic v(xdut.xclock.xlogic.xb_1_.net5)=0 "
                                             "v(xdut.xclock.xlogic.xb_1_.net2)={vdd}\n"))
    assert state == {"xen_meta": 1, "xenq": 1, "xready": 1, "xb_1_": 0}
    with pytest.raises(NetlistError, match="complement"):
        cosim_top.read_state(write_state(tmp_path, ".ic v(xdut.xclock.xlogic.xa.net5)=0 v(xdut.xclock.xlogic.xa.net2)=0\n"))
    with pytest.raises(NetlistError, match="complement"):
        cosim_top.read_state(write_state(tmp_path, ".ic v(xdut.xclock.xlogic.xa.net5)={vdd}\n"))
    with pytest.raises(NetlistError, match="no register"):
        cosim_top.read_state(write_state(tmp_path, "* nothing\n.ic v(vout)=3\n"))


def test_every_register_has_a_state(tmp_path):
    print("top: a register with no state, or a state with no register, fails")
    state = cosim_top.read_state(write_state(tmp_path))
    top, found = cosim_top.generate(SMALL, state)
    assert sorted(register["name"] for register in found) == ["xen_meta", "xenq", "xready"]
    assert "force routed._1_ = 1'b1;" in top
    assert "force routed.gclk = 1'b1;" in top
    assert "en_set = 1'b1;" in top
    with pytest.raises(NetlistError, match="no state for the register"):
        cosim_top.generate(SMALL, {"xen_meta": 1, "xenq": 1})
    with pytest.raises(NetlistError, match="does not hold"):
        cosim_top.generate(SMALL, dict(state, xbelow=0))
    with pytest.raises(NetlistError, match="ports"):
        cosim_top.generate(SMALL, state, ports="clk en pump gclk enq")


def compile_and_run(tmp_path, top, netlist, plusargs):
    (tmp_path / "top.v").write_text(top)
    (tmp_path / "netlist.v").write_text(netlist)
    (tmp_path / "bench.v").write_text(BENCH)
    image = tmp_path / "image"
    build = subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(image), str(tmp_path / "bench.v"),
                            str(tmp_path / "top.v"), str(tmp_path / "netlist.v"),
                            os.path.join(KIT, "sg13g2_udp.v"), os.path.join(KIT, "sg13g2_stdcell.v")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        return build
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)


def test_the_kit_flip_flops_take_the_state(tmp_path):
    print("Icarus: the UDP flip-flops hold the skip state after t = 0 and then follow the clock")
    top, _ = cosim_top.generate(SMALL, cosim_top.read_state(write_state(tmp_path)))
    run = compile_and_run(tmp_path, top, SMALL, ["+skip"])
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    # ENQ and READY leave inverted in the skip state
    assert "at 10 ns: en_meta 1 enq 1 ready 1 out 0 0 0" in run.stdout
    # PUMP low: the clock edge clears READY, as the kit cell does
    assert "at 25 ns: en_meta 1 enq 1 ready 0 out 0 0 1" in run.stdout
    run = compile_and_run(tmp_path, top, SMALL, [])
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "at 10 ns: en_meta 0 enq 0 ready 0 out 0 0 0" in run.stdout


def test_a_register_that_is_not_there_fails(tmp_path):
    print("Icarus: the top does not compile against a netlist without its register")
    top, _ = cosim_top.generate(SMALL, cosim_top.read_state(write_state(tmp_path)))
    renamed = SMALL.replace(r"\ready$_DFF_PN0_", r"\ready_q$_DFF_PN0_")
    run = compile_and_run(tmp_path, top, renamed, ["+skip"])
    print(run.stdout, run.stderr)
    assert run.returncode != 0
