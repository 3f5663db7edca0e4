"""The real-number model against the charge of one pulse and its continuous-pumping table."""

import math
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")

# a table with a distinct value at every level, A
TABLE = {"I_0V3": 300e-6, "I_0V6": 200e-6, "I_1V0": 220e-6, "I_1V5": 260e-6, "I_2V0": 250e-6,
         "I_2V5": 240e-6, "I_2V85": 230e-6, "I_3V0": 210e-6}
LEVELS = [0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 2.85, 3.0]

CLOCK = """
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
"""

# every pulse's step, 20 ns after its gated clock edge, and its supply charge
PULSES = """
`timescale 1ns / 1ps
module pulses_tb;
    real vin = 1.2, iload = ILOAD, vout, q_supply, v_before, q_before;
    logic clk = 1'b0, en, pump, gclk, enq, ready;
    int pulse = 0;
    real t_before = -1e9;
    purepump_model #(PARAMETERS) dut (.*);
""" + CLOCK + """
    always @(posedge gclk) begin
        pulse = pulse + 1;
        $display("pulse%0d_idle = %0d", pulse, $realtime - t_before > 75.0);
        t_before = $realtime;
        v_before = vout;
        q_before = q_supply;
        #20;
        $display("pulse%0d_v = %.6f", pulse, v_before);
        $display("pulse%0d_step_mv = %.6f", pulse, 1e3 * (vout - v_before));
        $display("pulse%0d_q_supply_pc = %.6f", pulse, 1e12 * (q_supply - q_before));
    end
    initial begin
        #TSTOP;
        $finish;
    end
endmodule
"""

# the table's current at given levels, through the model's own function
LOOKUP = """
`timescale 1ns / 1ps
module lookup_tb;
    real vin = 1.2, iload = 0.0, vout, q_supply;
    logic clk = 1'b0, en = 1'b0, pump, gclk, enq, ready;
    purepump_model #(PARAMETERS) dut (.*);
    initial begin
        #1;
        $display("i_0v1 = %.9e", dut.i_continuous(0.1, 4.0));
        $display("i_1v2 = %.9e", dut.i_continuous(1.2, 4.0));
        $display("i_2v85 = %.9e", dut.i_continuous(2.85, 4.0));
        $display("i_3v5 = %.9e", dut.i_continuous(3.5, 4.0));
        $display("i_4v2 = %.9e", dut.i_continuous(4.2, 4.0));
        $finish;
    end
endmodule
"""

BASE = {"CS": 1e-12, "VSW": 0.05, "VSO": 0.02, "TAU": 1.0, "R_DIV": 1e15, "I_FIXED": 0.0, "Q_LOSS": 5e-12,
        "V_CLAMP": 10.0}


def run_bench(tmp_path, text, parameters, name="bench"):
    items = ", ".join(f".{key}({value!r})" if not isinstance(value, str) else f".{key}({value})"
                      for key, value in parameters.items())
    bench = tmp_path / f"{name}.sv"
    bench.write_text(text.replace("PARAMETERS", items))
    binary = tmp_path / f"{name}.vvp"
    sources = [os.path.join(ROOT, "model", "purepump.sv"), str(bench), os.path.join(ROOT, "rtl", "skip_ctrl.sv"),
               os.path.join(KIT, "sg13g2_udp.v"), os.path.join(KIT, "sg13g2_stdcell.v")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines() if " = " in line}


def equation_charge(vout):
    """(C+Cs)(Voc - VOUT)/N with the base parameters."""
    c_total = 24.6e-12 + 1e-12
    voc = 1.2 + 3 * (24.6 / 25.6 * 1.2 - 0.05) - 0.02
    return c_total * (voc - vout) / 3


def interpolate(v):
    for k in range(1, len(LEVELS)):
        if v <= LEVELS[k]:
            low, high = TABLE[f"I_{str(LEVELS[k-1]).replace('.', 'V')}"], TABLE[f"I_{str(LEVELS[k]).replace('.', 'V')}"]
            return low + (high - low) * (v - LEVELS[k - 1]) / (LEVELS[k] - LEVELS[k - 1])
    raise ValueError(v)


def pulses(tmp_path, parameters, iload=0.0, tstop=200):
    text = PULSES.replace("ILOAD", repr(iload)).replace("TSTOP", str(tstop))
    return run_bench(tmp_path, text, parameters, "pulses")


def test_one_pulse_charge(tmp_path):
    print("model: one pulse from 2.9 V steps the 200 pF by (C+Cs)(Voc - VOUT)/N")
    figures = pulses(tmp_path, dict(BASE, CONT_TABLE="1'b0", VOUT0=2.9), tstop=150)
    charge = equation_charge(figures["pulse1_v"])
    assert figures["pulse1_v"] == pytest.approx(2.9, abs=1e-9)
    assert figures["pulse1_step_mv"] == pytest.approx(1e3 * charge / 200e-12, rel=1e-3)
    assert figures["pulse1_q_supply_pc"] == pytest.approx(1e12 * (4 * charge + 5e-12), rel=1e-3)


def test_table_lookup(tmp_path):
    print("table: lowest entry below 0.3 V, straight lines between levels and on to the open-circuit level")
    figures = run_bench(tmp_path, LOOKUP, dict(BASE, **TABLE), "lookup")
    assert figures["i_0v1"] == pytest.approx(300e-6, rel=1e-9)
    assert figures["i_1v2"] == pytest.approx(interpolate(1.2), rel=1e-9)
    assert figures["i_2v85"] == pytest.approx(230e-6, rel=1e-9)
    assert figures["i_3v5"] == pytest.approx(210e-6 * 0.5, rel=1e-9)
    assert figures["i_4v2"] == 0.0


def test_pulses_from_rest_take_the_table(tmp_path):
    print("table: the first pulse after EN and each pulse after a pulse deliver I(VOUT)/f, supply (N+1)q + Q_LOSS")
    figures = pulses(tmp_path, dict(BASE, VOUT0=1.2, **TABLE), tstop=400)
    assert figures["pulse1_idle"] == 1
    for number in (1, 2, 3):
        assert number == 1 or figures[f"pulse{number}_idle"] == 0
        charge = interpolate(figures[f"pulse{number}_v"]) / 20e6
        assert figures[f"pulse{number}_step_mv"] == pytest.approx(1e3 * charge / 200e-12, rel=1e-3)
        assert figures[f"pulse{number}_q_supply_pc"] == pytest.approx(1e12 * (4 * charge + 5e-12), rel=1e-3)


def test_pulse_after_idle_takes_the_equation(tmp_path):
    print("skip mode: a pulse after an idle cycle delivers the equation's charge, table or not")
    # threshold 2.95 V; the first pulse from 2.94 V lifts VOUT above it, and
    # 40 uA brings it back below after idle cycles
    figures = pulses(tmp_path, dict(BASE, VOUT0=2.94, RATIO=4.95, VREF=2.95 / 4.95, OFFSET=0.0, **TABLE),
                     iload=40e-6, tstop=1000)
    after_idle = [number for number in range(2, 20) if figures.get(f"pulse{number}_idle") == 1]
    assert after_idle, "no pulse after an idle cycle"
    number = after_idle[0]
    charge = equation_charge(figures[f"pulse{number}_v"])
    droop = 40e-6 * 20e-9
    assert figures[f"pulse{number}_step_mv"] == pytest.approx(1e3 * (charge - droop) / 200e-12, rel=2e-3)


# the divider's tap and the decision with the pump at rest and the output
# held: SEL rises at 2 us and falls at 12 us, the model taking each at its
# step of 0.25 ns after
LEVEL = """
`timescale 1ns / 1ps
module level_tb;
    real vin = 1.2, iload = 0.0, vout, q_supply;
    logic clk = 1'b0, en = 1'b0, sel = 1'b0, pump, gclk, enq, ready;
    purepump_model #(PARAMETERS) dut (.*);
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end
    task automatic show(input string name);
        $display("%s_tap = %.9f", name, dut.tap);
        $display("%s_pump = %0d", name, pump);
    endtask
    initial begin
        #1999 show("low");
        #2 show("risen");
        #100 show("high_early");
        #2000 show("high_tau");
        #7898 show("high");
        #2 show("fallen");
        #100 show("low_early");
        #2000 show("low_tau");
        #7899 show("low_late");
        $finish;
    end
    // between two of the model's 0.25 ns steps
    initial begin
        #2000.1 sel = 1'b1;
        #10000 sel = 1'b0;
    end
endmodule
"""

# output held at 3.0 V: no load, no divider current, clamps out of reach
HELD = dict(BASE, VOUT0=3.0, R_DIV=1e15, R_DIV_SEL1=1e15, RATIO=4.956, RATIO_SEL1=5.456, TAU_DIV=2000.0,
            TAP_SHARE=0.09, OFFSET=0.0, VREF=0.6)


def test_tap_steps_down_as_sel_rises(tmp_path):
    print("level: SEL rising shares the tap down by TAP_SHARE at once, then it settles to VOUT/RATIO_SEL1")
    figures = run_bench(tmp_path, LEVEL, HELD, "level")
    assert figures["low_tap"] == pytest.approx(3.0 / 4.956, rel=1e-9)
    assert figures["low_pump"] == 0
    assert figures["risen_tap"] == pytest.approx(3.0 / 4.956 * 0.91, rel=1e-6)
    lag = 3.0 / 4.956 * 0.91 - 3.0 / 5.456
    assert figures["high_tau_tap"] == pytest.approx(3.0 / 5.456 + lag * math.exp(-2100.75 / 2000), rel=1e-6)
    assert figures["high_early_pump"] == 1
    assert figures["high_tap"] == pytest.approx(3.0 / 5.456, abs=1e-5)


def test_tap_lags_as_sel_falls(tmp_path):
    print("level: SEL falling leaves the tap where it was; it rises to VOUT/RATIO with TAU_DIV, the decision with it")
    figures = run_bench(tmp_path, LEVEL, HELD, "level")
    # 0.75 ns of the lag's decay, against 55 mV had it stepped
    assert figures["fallen_tap"] == pytest.approx(figures["high_tap"], abs=0.05e-3)
    start = figures["high_tap"]
    for name, after in (("low_early", 100.75), ("low_tau", 2100.75)):
        expected = 3.0 / 4.956 + (start - 3.0 / 4.956) * math.exp(-after / 2000)
        assert figures[f"{name}_tap"] == pytest.approx(expected, abs=1e-6), name
    # the tap stays below 0.6 V for TAU_DIV ln(55 mV / 5.3 mV), 4.7 us
    assert figures["low_early_pump"] == 1 and figures["low_tau_pump"] == 1
    assert figures["low_late_pump"] == 0


def test_tap_lag_leaves_sel_low_alone(tmp_path):
    print("level: at SEL low the divider's time constant and share leave every pulse as it was")
    slow = pulses(tmp_path, dict(BASE, VOUT0=2.94, RATIO=4.95, VREF=2.95 / 4.95, OFFSET=0.0, TAU_DIV=1e6,
                                 TAP_SHARE=0.5, **TABLE), iload=40e-6, tstop=1000)
    fast = pulses(tmp_path, dict(BASE, VOUT0=2.94, RATIO=4.95, VREF=2.95 / 4.95, OFFSET=0.0, TAU_DIV=1.0,
                                 TAP_SHARE=0.0, **TABLE), iload=40e-6, tstop=1000)
    assert len(slow) > 10 and slow == fast
