// Skip-control testbench around the pump model

`timescale 1ns / 1ps

module skip_ctrl_tb #(
    // Model parameters: 0 tt, 1 slow, 2 fast
    parameter int CORNER = 0
);

    localparam real T_CLK     = 50.0;   // 20 MHz
    localparam real T_HIGH    = 25.0;
    localparam real T_FIRST   = 10.0;   // first rising edge
    localparam int  FIRST_PULSE_EDGE = 3;  // two synchroniser flops, then the gate
    localparam int  SET_RUN   = 2;      // decisions above threshold that set READY
    localparam int  CLEAR_RUN = 4;      // decisions below threshold that clear it
    localparam real VOUT_MIN  = 2.85;
    localparam real VOUT_MAX  = 3.15;
    localparam real T_START_MAX = 20.0e3;  // start-up limit of the specification, ns
    localparam int  SEED      = 20261224;

    // The corners' figures: pulse bench voc_v and q_out_pc at 3.0 V (C and
    // VSW fit both), divider i_uA, clock_gate cmp_delay_ns
    localparam real VIN      = CORNER == 1 ? 1.08      : CORNER == 2 ? 1.32      : 1.2;
    localparam real C_FLY    = CORNER == 1 ? 22.91e-12 : CORNER == 2 ? 25.43e-12 : 24.6e-12;
    localparam real V_SW     = CORNER == 1 ? 0.0538    : CORNER == 2 ? 0.0478    : 0.053;
    localparam real R_STRING = CORNER == 1 ? 2.256e6   : CORNER == 2 ? 0.923e6   : 1.546e6;
    localparam real T_CMP    = CORNER == 1 ? 11.45     : CORNER == 2 ? 6.60      : 9.21;

    string NAME = CORNER == 1 ? "slow" : CORNER == 2 ? "fast" : "tt";
    real  vin = VIN;
    real  iload = 40e-6;
    logic clk = 1'b0;
    logic en;  // unknown until the reset
    real  vout;
    logic pump, gclk, enq, ready;
    real  q_supply;

    purepump_model #(.C(C_FLY), .VSW(V_SW), .R_DIV(R_STRING), .T_CMPCLK(T_CMP)) dut (.*);

    // Clock
    initial begin
        #(T_FIRST);
        forever begin
            clk = 1'b1;
            #(T_HIGH) clk = 1'b0;
            #(T_CLK - T_HIGH);
        end
    end

    // Failure count
    int failures = 0;
    int reset_unknowns = 0;
    string phase = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("FAIL %0.3f ns [%s %s]: %s", $realtime, NAME, phase, what);
    endtask

    // Reference of the logic, kept at each rising edge of CLK
    int   edges = 0;        // rising edges since EN rose
    int   above_run = 0;    // consecutive decisions above threshold
    int   below_run = 0;    // consecutive decisions below threshold
    logic decision = 1'bx;  // PUMP as the edge sampled it
    logic expect_pulse = 1'b0;
    logic expect_enq = 1'b0;
    logic expect_ready = 1'b0;
    real  t_clk_rise = -1.0;
    real  t_gclk_rise = -1.0;
    bit   checking = 0;     // GCLK and whole pulses
    bit   reference = 0;    // the reference has been reset with the logic

    // Coverage of the checks
    int pulses = 0;
    int skipped_decisions = 0;
    int first_pulses = 0;
    int ready_sets = 0;
    int ready_clears = 0;
    int cut_pulses = 0;
    int en_falls = 0;

    // Longest run below threshold while READY is high, in the regulation windows
    bit window = 0;
    int window_below_max = 0;
    int below_run_max = 0;

    always @(posedge clk) begin : edge_reference
        logic ready_before;
        t_clk_rise = $realtime;
        decision = pump;
        ready_before = expect_ready;
        if (en === 1'b1) edges++;
        expect_pulse = en === 1'b1 && edges >= FIRST_PULSE_EDGE && pump === 1'b1;
        if (en === 1'b1 && edges >= FIRST_PULSE_EDGE) begin
            above_run = pump === 1'b0 ? above_run + 1 : 0;
            below_run = pump === 1'b1 ? below_run + 1 : 0;
            if (!expect_ready && above_run >= SET_RUN) begin
                expect_ready = 1'b1;
                if (reference) ready_sets++;
            end else if (expect_ready && below_run >= CLEAR_RUN) begin
                expect_ready = 1'b0;
                if (reference) ready_clears++;
            end
            if (window && ready_before && below_run > window_below_max) window_below_max = below_run;
        end
        if (expect_pulse) expect_enq = 1'b1;

        // Compare once the gate and flops have switched
        #0.1;
        if (checking) begin
            if (gclk !== expect_pulse)
                fail($sformatf("GCLK %b at edge %0d after EN, decision %b, expected %b",
                               gclk, edges, decision, expect_pulse));
            if (expect_pulse && edges == FIRST_PULSE_EDGE) first_pulses++;
            if (en === 1'b1 && edges >= FIRST_PULSE_EDGE && decision === 1'b0) skipped_decisions++;
        end
        if (checking && reference) begin
            if (enq !== expect_enq) fail($sformatf("ENQ %b, expected %b", enq, expect_enq));
            if (ready !== expect_ready)
                fail($sformatf("READY %b, expected %b (above %0d, below %0d)",
                               ready, expect_ready, above_run, below_run));
        end
    end

    // Gated pulses: only on a rising edge, after a decision to pump, and whole
    always @(posedge gclk) if (checking) begin
        t_gclk_rise = $realtime;
        pulses++;
        if (clk !== 1'b1 || $realtime != t_clk_rise) fail("GCLK rose away from a rising edge of CLK");
        if (decision !== 1'b1) fail("gated pulse without a decision to pump");
    end

    always @(negedge gclk) if (checking && t_gclk_rise >= 0.0) begin
        if (clk !== 1'b0 || $realtime - t_gclk_rise < T_HIGH - 0.01 || $realtime - t_gclk_rise > T_HIGH + 0.01)
            fail($sformatf("GCLK pulse of %0.3f ns, not a whole CLK high phase", $realtime - t_gclk_rise));
    end

    // EN low clears ENQ and READY at once and restarts the synchroniser
    always @(negedge en) begin
        edges = 0;
        above_run = 0;
        below_run = 0;
        expect_enq = 1'b0;
        expect_ready = 1'b0;
        if (gclk === 1'b1) cut_pulses++;
        #0.1;
        if (checking) begin
            en_falls++;
            if (enq !== 1'b0) fail("ENQ still high after EN fell");
            if (ready !== 1'b0) fail("READY still high after EN fell");
        end
    end

    // READY against VOUT: low once VOUT has stayed under VOUT_MIN for the
    // clear run, and for the synchroniser's two cycles too after power-up
    real t_under = 0.0;  // VOUT under VOUT_MIN since, ns; negative while above
    real grace = T_FIRST + (2 + CLEAR_RUN) * T_CLK;
    bit  watching = 0;
    int  ready_high_under = 0;

    always #1.0 begin
        if (vout >= VOUT_MIN) t_under = -1.0;
        else if (t_under < 0.0) begin
            t_under = $realtime;
            grace = (CLEAR_RUN + 1) * T_CLK;
        end
        if (watching && en === 1'b1 && t_under >= 0.0 && $realtime - t_under > grace
                && ready !== 1'b0) begin
            ready_high_under++;
            if (ready_high_under == 1)
                fail($sformatf("READY %b with VOUT %0.3f V under %0.2f V for %0.0f ns",
                               ready, vout, VOUT_MIN, $realtime - t_under));
        end
    end

    // READY falls in the regulation windows
    int window_ready_falls = 0;
    always @(negedge ready) if (window && en === 1'b1) window_ready_falls++;

    // Unknown outputs, each output counted once
    bit unknown_gclk = 0, unknown_enq = 0, unknown_ready = 0;

    task automatic check_known(inout int count);
        if ($isunknown(gclk) && !unknown_gclk) begin
            unknown_gclk = 1;
            count++;
            $display("UNKNOWN %0.3f ns [%s %s]: GCLK %b", $realtime, NAME, phase, gclk);
        end
        if ($isunknown(enq) && !unknown_enq) begin
            unknown_enq = 1;
            count++;
            $display("UNKNOWN %0.3f ns [%s %s]: ENQ %b", $realtime, NAME, phase, enq);
        end
        if ($isunknown(ready) && !unknown_ready) begin
            unknown_ready = 1;
            count++;
            $display("UNKNOWN %0.3f ns [%s %s]: READY %b", $realtime, NAME, phase, ready);
        end
    endtask

    // After the reset they count as reset unknowns, after power-up as failures
    string powerup = "";
    always @(clk) if (checking) begin
        #0.2;
        if (powerup == "") check_known(reset_unknowns);
        else check_known(failures);
    end

    // Output window
    bit  vwindow = 0;
    real v_low, v_high;

    always #5.0 if (vwindow) begin
        if (vout < v_low) v_low = vout;
        if (vout > v_high) v_high = vout;
    end

    // Wait for a point of the cycle, t ns after the next rising edge
    task automatic after_edge(input real t);
        @(posedge clk);
        #(t);
    endtask

    task automatic hold_window(input real load, input real supply, input real t_us);
        iload = load;
        vin = supply;
        v_low = vout;
        v_high = vout;
        window_below_max = 0;
        window_ready_falls = 0;
        vwindow = 1;
        window = 1;
        #(t_us * 1e3);
        window = 0;
        vwindow = 0;
        $display("regulation at %s, %0.2f V, %0.0f uA: VOUT %0.4f to %0.4f V over %0.0f us, longest run below threshold with READY high %0d",
                 NAME, supply, load * 1e6, v_low, v_high, t_us, window_below_max);
        if (window_below_max > below_run_max) below_run_max = window_below_max;
        if (v_low < VOUT_MIN || v_high > VOUT_MAX)
            fail($sformatf("VOUT %0.4f to %0.4f V at %0.0f uA, outside %0.2f to %0.2f V",
                           v_low, v_high, load * 1e6, VOUT_MIN, VOUT_MAX));
        if (window_ready_falls != 0) fail($sformatf("READY fell %0d times while regulating", window_ready_falls));
        if (ready !== 1'b1) fail("READY low while regulating");
    endtask

    // From EN, or from power-up with EN high, to VOUT_MIN
    task automatic start_up(input real load);
        real t_en;
        iload = load;
        t_en = $realtime;
        fork : wait_start
            wait (vout >= VOUT_MIN);
            #(T_START_MAX);
        join_any
        disable wait_start;
        $display("start-up at %s, %0.0f uA: %0.3f us to %0.2f V", NAME, load * 1e6,
                 ($realtime - t_en) * 1e-3, VOUT_MIN);
        if (vout < VOUT_MIN) fail($sformatf("VOUT %0.3f V after %0.0f us", vout, T_START_MAX * 1e-3));
    endtask

    // Overload: READY falls within the clear run and rises after recovery
    task automatic overload(input real load, input real t_us, input real base);
        real t_step, t_fall, v_least;
        int  clears;
        t_step = $realtime;
        t_fall = -1.0;
        v_least = vout;
        clears = ready_clears;
        iload = load;
        fork : watch_overload
            forever begin
                #1.0;
                if (vout < v_least) v_least = vout;
                if (t_fall < 0.0 && ready === 1'b0) t_fall = $realtime;
            end
            #(t_us * 1e3);
        join_any
        disable watch_overload;
        iload = base;
        $display("overload at %s, %0.0f uA for %0.0f us: VOUT down to %0.3f V, READY fell %0.0f ns after the step",
                 NAME, load * 1e6, t_us, v_least, t_fall - t_step);
        if (t_fall < 0.0) fail("READY stayed high through the overload");
        if (reference && ready_clears == clears) fail("the reference saw no clear run in the overload");

        // Recovery
        fork : wait_recovery
            wait (ready === 1'b1);
            #(T_START_MAX);
        join_any
        disable wait_recovery;
        $display("recovery at %s: READY high %0.3f us after the load fell back, VOUT %0.3f V",
                 NAME, ($realtime - t_step) * 1e-3 - t_us, vout);
        if (ready !== 1'b1) fail("READY did not rise after the overload");
        else if (vout < VOUT_MIN) fail($sformatf("READY rose at VOUT %0.3f V", vout));
    endtask

    integer seed = SEED;

    // Power-up with EN high: the flops come up unknown, or with READY and
    // its decision runs set
    task automatic power_up();
        en = 1'b1;
`ifdef SKIP_CTRL_RTL
        if (powerup == "set") begin
            force dut.ctrl.ready = 1'b1;
            force dut.ctrl.above = 1'b1;
            force dut.ctrl.below = '1;
            #0.01;
            release dut.ctrl.ready;
            release dut.ctrl.above;
            release dut.ctrl.below;
        end
`endif
        watching = 1;
        phase = {"power-up, state ", powerup};
        fork
            begin
                #0.1 $display("power-up at %s: READY %b at t = 0", NAME, ready);
                wait (ready === 1'b0);
                $display("power-up at %s: READY low from %0.1f ns, VOUT %0.3f V", NAME, $realtime, vout);
            end
        join_none
        start_up(40e-6);
        checking = 1;
        phase = "regulation after power-up";
        #3000.0;
        hold_window(40e-6, VIN, 10.0);
        overload(400e-6, 5.0, 40e-6);
        hold_window(40e-6, VIN, 5.0);
    endtask

    // Every check of the main run must have run
    task automatic coverage();
        if (pulses == 0) fail("no gated pulse seen");
        if (skipped_decisions == 0) fail("no skipped cycle seen");
        if (first_pulses < 2) fail($sformatf("first pulse after EN seen %0d times", first_pulses));
        if (ready_sets < 2) fail($sformatf("READY set %0d times", ready_sets));
        if (ready_clears < 1) fail($sformatf("READY cleared %0d times by a run below", ready_clears));
        if (cut_pulses == 0) fail("EN never fell during a gated pulse");
        if (en_falls < 3) fail($sformatf("EN fell %0d times", en_falls));
        $display("checked at %s: %0d gated pulses, %0d skipped decisions, %0d first pulses after EN, %0d READY sets, %0d clears, %0d EN falls, %0d during a pulse",
                 NAME, pulses, skipped_decisions, first_pulses, ready_sets, ready_clears, en_falls, cut_pulses);
    endtask

    initial begin
        iload = 40e-6;
        if (!$value$plusargs("powerup=%s", powerup)) powerup = "";
        if (powerup != "") begin
            power_up();
            $display("below_run_max = %0d", below_run_max);
            $display("failures = %0d", failures);
            $finish;
        end

        // Reset: EN unknown, then low for four cycles, PUMP unknown throughout
        force dut.pump = 1'bx;
        #(T_FIRST + 2 * T_CLK + 20.0);
        en = 1'b0;
        #(4 * T_CLK);
        checking = 1;
        reference = 1;
        check_known(reset_unknowns);
        if (gclk !== 1'b0 || enq !== 1'b0 || ready !== 1'b0)
            fail($sformatf("outputs after reset: GCLK %b ENQ %b READY %b", gclk, enq, ready));
        release dut.pump;
        #(2 * T_CLK);
        watching = 1;

        // Regulation at a few loads
        phase = "start-up";
        after_edge(17.0);
        en = 1'b1;
        start_up(40e-6);
        #3000.0;
        phase = "regulation";
        hold_window(40e-6, VIN, 15.0);
        hold_window(20e-6, VIN, 15.0);
        hold_window(0.0, VIN, 30.0);
        hold_window(50e-6, VIN, 15.0);
        if (CORNER == 0) begin
            hold_window(40e-6, 1.08, 15.0);
            hold_window(40e-6, 1.32, 15.0);
        end
        vin = VIN;

        // Overload and recovery
        phase = "overload";
        overload(400e-6, 5.0, 40e-6);
        phase = "regulation after overload";
        hold_window(40e-6, VIN, 10.0);

        // EN toggles
        phase = "EN toggles";

        // Falls during a gated pulse, rises in the low phase
        iload = 40e-6;
        wait (gclk === 1'b1);
        #10.0 en = 1'b0;
        #2000.0;
        after_edge(37.0);
        en = 1'b1;
        #1000.0;

        // Falls in the low phase after a decision to pump, rises in the high phase
        wait (pump === 1'b1);
        #2.0 en = 1'b0;
        #1000.0;
        after_edge(5.0);
        en = 1'b1;
        #1000.0;

        // Low for less than a cycle
        after_edge(12.0);
        en = 1'b0;
        #30.0 en = 1'b1;
        #1000.0;

        // Random times and lengths, away from the rising edges
        repeat (40) begin
            after_edge(1.5 + 0.01 * ($unsigned($random(seed)) % 4700));
            en = ~en;
            #(T_CLK * ($unsigned($random(seed)) % 12));
        end
        after_edge(20.0);
        en = 1'b1;

        // Regulation after the toggles
        phase = "restart";
        wait (vout >= VOUT_MIN);
        #3000.0;
        hold_window(40e-6, VIN, 10.0);
        coverage();

        // An unknown PUMP after EN must show at the outputs, or the count of
        // unknowns above proves nothing
        phase = "PUMP unknown after EN";
        begin : pump_unknown
            int pump_x_unknowns;
            pump_x_unknowns = 0;
            checking = 0;
            watching = 0;
            after_edge(30.0);
            en = 1'b0;
            force dut.pump = 1'bx;
            #(2 * T_CLK);
            after_edge(30.0);
            en = 1'b1;
            unknown_gclk = 0;
            unknown_enq = 0;
            unknown_ready = 0;
            repeat (10) begin
                @(clk);
                #0.2 check_known(pump_x_unknowns);
            end
            release dut.pump;
            $display("unknown outputs with PUMP unknown after EN: %0d", pump_x_unknowns);
            if (pump_x_unknowns == 0) fail("PUMP unknown after EN left every output known");
        end

        $display("below_run_max = %0d", below_run_max);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
