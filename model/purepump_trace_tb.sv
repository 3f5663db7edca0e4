// purepump model under a load and enable profile

`timescale 1ns / 1ps

module purepump_trace_tb;

    real  vin = 1.2;
    real  iload = 0.0;
    logic clk = 1'b0;
    logic en;
    logic sel = 1'b0;
    real  vout;
    logic pump, gclk, enq, ready;
    real  q_supply;

    string profile = "step";
    string trace_file = "trace.csv";
    real   t_stop = 100.0;  // us
    real   t_sample = 50.0;  // ns, a divisor of the clock period
    int    trace;

    // start level: 3.0 V, or 0 for a cold start
`ifdef COLD_START
    localparam real vout0_start = 0.0;
`else
    localparam real vout0_start = 3.0;
`endif

`ifdef MODEL_PARAMS
    `include "model_params.svh"
    // with the continuous-pumping table of a model_start run, or else the
    // equation's charge for every pulse
`ifdef MODEL_START
    `include "model_start.svh"
    purepump_model #(`PUREPUMP_PARAMS, `PUREPUMP_START, .VOUT0(vout0_start)) dut (.*);
`else
    purepump_model #(`PUREPUMP_PARAMS, .CONT_TABLE(1'b0), .VOUT0(vout0_start)) dut (.*);
`endif
`else
    purepump_model #(.VOUT0(vout0_start)) dut (.*);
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

    // Load and enable profiles
    initial begin
        void'($value$plusargs("vin=%f", vin));
        void'($value$plusargs("profile=%s", profile));
        void'($value$plusargs("trace=%s", trace_file));
        void'($value$plusargs("tstop=%f", t_stop));
        void'($value$plusargs("sample=%f", t_sample));
        trace = $fopen(trace_file, "w");
        if (trace == 0) $fatal(1, "cannot write %s", trace_file);
        $fdisplay(trace, "time_us,vout_v,iload_ua,en,ready,sel");
        // 0 -> 40 uA at 20 us, back to 0 at 60 us
        if (profile == "step") begin
            #0.5 en = 1'b0;
            #0.5 en = 1'b1;
            #(20e3 - 1) iload = 40e-6;
            #40e3 iload = 0.0;
        end
        // cold start at 40 uA
        else if (profile == "startup") begin
            iload = 40e-6;
            #0.5 en = 1'b0;
            #0.5 en = 1'b1;
        end
        // EN low for 10 us at 20 us and for 2 us at 50 us, at 40 uA
        else if (profile == "enable") begin
            iload = 40e-6;
            #0.5 en = 1'b0;
            #0.5 en = 1'b1;
            #(20e3 - 1) en = 1'b0;
            #10e3 en = 1'b1;
            #20e3 en = 1'b0;
            #2e3 en = 1'b1;
        end
        // from 3.0 V, SEL high at 20 us and low again at 40 us, at the
        // load of +iload
        else if (profile == "level") begin
            void'($value$plusargs("iload=%f", iload));
            #0.5 en = 1'b0;
            #0.5 en = 1'b1;
            #(20e3 - 1) sel = 1'b1;
            #20e3 sel = 1'b0;
        end
        else $fatal(1, "unknown profile %s", profile);
    end

    // Trace every t_sample, once a cycle 1 ns before the clock rises
    initial begin
        #9;
        forever begin
            $fdisplay(trace, "%.4f,%.5f,%.2f,%0d,%0d,%0d", $realtime * 1e-3, vout, iload * 1e6, en, ready, sel);
            #(t_sample);
        end
    end

    initial begin
        #1;
        #(t_stop * 1e3 - 1);
        $fclose(trace);
        $finish;
    end

endmodule
