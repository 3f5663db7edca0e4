// purepump model at a steady load

`timescale 1ns / 1ps

module purepump_tb;

    real  vin = 1.2;
    real  iload = 40e-6;
    real  t_stop = 40.0;  // us
    real  t_settle = 10.0;  // us
    logic clk = 1'b0;
    logic en;
    logic sel = 1'b0;  // 3.0 V, or 3.3 V with +sel=1
    real  vout;
    logic pump, gclk, enq, ready;
    real  q_supply;

`ifdef MODEL_PARAMS
    `include "model_params.svh"
    // with the continuous-pumping table of a model_start run, or else the
    // equation's charge for every pulse
`ifdef MODEL_START
    `include "model_start.svh"
    purepump_model #(`PUREPUMP_PARAMS, `PUREPUMP_START) dut (.*);
`else
    purepump_model #(`PUREPUMP_PARAMS, .CONT_TABLE(1'b0)) dut (.*);
`endif
`else
    purepump_model dut (.*);
`endif

    // 20 MHz clock, first rising edge at 10 ns
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #25 clk = 1'b0;
            #25;
        end
    end

    // Whole skip periods: from the first burst after settling to the last
    real  t_first, t_last, area, area_first, area_last, q_first, q_last;
    real  v_max, v_min, v_max_run, v_min_run;
    real  t_prev;
    int   bursts;

    int   level;

    initial begin
        if ($value$plusargs("sel=%d", level)) sel = level != 0;
        void'($value$plusargs("vin=%f", vin));
        void'($value$plusargs("iload=%f", iload));
        void'($value$plusargs("tstop=%f", t_stop));
        void'($value$plusargs("tsettle=%f", t_settle));
        area = 0.0;
        bursts = 0;
        t_prev = 0.0;
        v_max_run = -1e9;
        v_min_run = 1e9;
        #0.5 en = 1'b0;
        #0.5 en = 1'b1;
    end

    // Integrate the output
    always #(0.25) begin
        area = area + vout * 0.25;
        if ($realtime >= t_settle * 1e3) begin
            if (vout > v_max_run) v_max_run = vout;
            if (vout < v_min_run) v_min_run = vout;
        end
    end

    // Mark burst starts: a gated pulse after an idle cycle
    real t_gclk_prev = -1e9;
    always @(posedge gclk) begin
        if ($realtime - t_gclk_prev > 75.0 && $realtime >= t_settle * 1e3) begin
            if (bursts == 0) begin
                t_first = $realtime;
                area_first = area;
                q_first = q_supply;
                v_max_run = vout;
                v_min_run = vout;
            end
            t_last = $realtime;
            area_last = area;
            q_last = q_supply;
            v_max = v_max_run;
            v_min = v_min_run;
            bursts = bursts + 1;
        end
        t_gclk_prev = $realtime;
    end

    initial begin
        real mean, efficiency;
        #(t_stop * 1e3);
        if (bursts < 2) begin
            $display("error: fewer than two bursts after %0.1f us", t_settle);
            $fatal(1);
        end
        mean = (area_last - area_first) / (t_last - t_first);
        efficiency = 100.0 * iload * mean / (vin * (q_last - q_first) / ((t_last - t_first) * 1e-9));
        $display("vout_mean_v = %.6f", mean);
        $display("ripple_mv = %.3f", 1e3 * (v_max - v_min));
        $display("efficiency_pct = %.3f", efficiency);
        $display("pin_uw = %.3f", 1e6 * vin * (q_last - q_first) / ((t_last - t_first) * 1e-9));
        $display("skip_periods = %0d", bursts - 1);
        $display("window_us = %.3f", (t_last - t_first) * 1e-3);
        $finish;
    end

endmodule
