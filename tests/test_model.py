"""The real-number model against the charge of one pulse."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")

BENCH = """
`timescale 1ns / 1ps
module one_pulse_tb;
    real vin = 1.2, iload = 0.0, vout, q_supply, v_before, q_before;
    logic clk = 1'b0, en, pump, gclk, enq, ready;
    purepump_model #(.CS(1e-12), .VSW(0.05), .VSO(0.02), .TAU(1.0), .R_DIV(1e15), .I_FIXED(0.0),
                     .Q_LOSS(5e-12), .VOUT0(2.9), .V_CLAMP(10.0)) dut (.*);
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end
    initial begin
        #0.5 en = 1'b0;
        #0.5 en = 1'b1;
    end
    initial begin
        @(posedge gclk);
        v_before = vout;
        q_before = q_supply;
        #20;
        $display("step_mv = %.4f", 1e3 * (vout - v_before));
        $display("v_before = %.6f", v_before);
        $display("q_supply_pc = %.4f", 1e12 * (q_supply - q_before));
        $finish;
    end
endmodule
"""


def run_bench(tmp_path):
    bench = tmp_path / "one_pulse_tb.sv"
    bench.write_text(BENCH)
    binary = tmp_path / "one_pulse.vvp"
    sources = [os.path.join(ROOT, "model", "purepump.sv"), str(bench), os.path.join(ROOT, "rtl", "skip_ctrl.sv"),
               os.path.join(KIT, "sg13g2_udp.v"), os.path.join(KIT, "sg13g2_stdcell.v")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


def test_one_pulse_charge(tmp_path):
    print("model: one pulse from 2.9 V steps the 200 pF by (C+Cs)(Voc - VOUT)/N")
    figures = run_bench(tmp_path)
    c_total = 24.6e-12 + 1e-12
    voc = 1.2 + 3 * (24.6 / 25.6 * 1.2 - 0.05) - 0.02
    charge = c_total * (voc - figures["v_before"]) / 3
    assert figures["v_before"] == pytest.approx(2.9, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(1e3 * charge / 200e-12, rel=1e-3)
    assert figures["q_supply_pc"] == pytest.approx(1e12 * (4 * charge + 5e-12), rel=1e-3)
