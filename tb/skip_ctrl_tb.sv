// Skip-control testbench around the pump model

`timescale 1ns / 1ps

module skip_ctrl_tb;

    localparam real T_CLK     = 50.0;   // 20 MHz
    localparam real T_HIGH    = 25.0;
    localparam real T_FIRST   = 10.0;   // first rising edge
    localparam int  FIRST_PULSE_EDGE = 3;  // two synchroniser flops, then the gate
    localparam int  READY_RUN = 2;
    localparam real VOUT_MIN  = 2.85;
    localparam real VOUT_MAX  = 3.15;
    localparam real T_START_MAX = 20.0e3;  // start-up limit of the specification, ns
    localparam int  SEED      = 20261224;

    real  vin = 1.2;
    real  iload = 40e-6;
    logic clk = 1'b0;
    logic en;  // unknown until the reset
    real  vout;
    logic pump, gclk, enq, ready;
    real  q_supply;

    purepump_model dut (.*);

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
        if (failures <= 30) $display("FAIL %0.3f ns [%s]: %s", $realtime, phase, what);
    endtask

    // Reference of the logic, kept at each rising edge of CLK
    int   edges = 0;        // rising edges since EN rose
    int   run = 0;          // consecutive decisions above threshold
    logic decision = 1'bx;  // PUMP as the edge sampled it
    logic expect_pulse = 1'b0;
    logic expect_enq = 1'b0;
    logic expect_ready = 1'b0;
    real  t_clk_rise = -1.0;
    real  t_gclk_rise = -1.0;
    bit   checking = 0;

    // Coverage of the checks
    int pulses = 0;
    int skipped_decisions = 0;
    int first_pulses = 0;
    int ready_sets = 0;
    int cut_pulses = 0;
    int en_falls = 0;

    always @(posedge clk) begin
        t_clk_rise = $realtime;
        decision = pump;
        if (en === 1'b1) edges++;
        expect_pulse = en === 1'b1 && edges >= FIRST_PULSE_EDGE && pump === 1'b1;
        if (en === 1'b1 && edges >= FIRST_PULSE_EDGE) begin
            run = pump === 1'b0 ? run + 1 : 0;
            if (run >= READY_RUN && !expect_ready) begin
                expect_ready = 1'b1;
                ready_sets++;
            end
        end
        if (expect_pulse) expect_enq = 1'b1;

        // Compare once the gate and flops have switched
        #0.1;
        if (checking) begin
            if (gclk !== expect_pulse)
                fail($sformatf("GCLK %b at edge %0d after EN, decision %b, expected %b",
                               gclk, edges, decision, expect_pulse));
            if (enq !== expect_enq) fail($sformatf("ENQ %b, expected %b", enq, expect_enq));
            if (ready !== expect_ready)
                fail($sformatf("READY %b, expected %b (run %0d)", ready, expect_ready, run));
            if (expect_pulse && edges == FIRST_PULSE_EDGE) first_pulses++;
            if (en === 1'b1 && edges >= FIRST_PULSE_EDGE && decision === 1'b0) skipped_decisions++;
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
        run = 0;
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

    // Unknown outputs after the reset, each output counted once
    bit unknown_gclk = 0, unknown_enq = 0, unknown_ready = 0;

    task automatic check_known();
        if ($isunknown(gclk) && !unknown_gclk) begin
            unknown_gclk = 1;
            reset_unknowns++;
            $display("UNKNOWN %0.3f ns [%s]: GCLK %b", $realtime, phase, gclk);
        end
        if ($isunknown(enq) && !unknown_enq) begin
            unknown_enq = 1;
            reset_unknowns++;
            $display("UNKNOWN %0.3f ns [%s]: ENQ %b", $realtime, phase, enq);
        end
        if ($isunknown(ready) && !unknown_ready) begin
            unknown_ready = 1;
            reset_unknowns++;
            $display("UNKNOWN %0.3f ns [%s]: READY %b", $realtime, phase, ready);
        end
    endtask

    always @(clk) if (checking) #0.2 check_known();

    // Output window
    bit  window = 0;
    real v_low, v_high;

    always #5.0 if (window) begin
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
        window = 1;
        #(t_us * 1e3);
        window = 0;
        $display("regulation at %0.2f V, %0.0f uA: VOUT %0.4f to %0.4f V over %0.0f us",
                 supply, load * 1e6, v_low, v_high, t_us);
        if (v_low < VOUT_MIN || v_high > VOUT_MAX)
            fail($sformatf("VOUT %0.4f to %0.4f V at %0.0f uA, outside %0.2f to %0.2f V",
                           v_low, v_high, load * 1e6, VOUT_MIN, VOUT_MAX));
        if (ready !== 1'b1) fail("READY low while regulating");
    endtask

    task automatic start_up(input real load);
        real t_en;
        iload = load;
        after_edge(17.0);
        en = 1'b1;
        t_en = $realtime;
        fork : wait_start
            wait (vout >= VOUT_MIN);
            #(T_START_MAX);
        join_any
        disable wait_start;
        $display("start-up at %0.0f uA: %0.3f us to %0.2f V", load * 1e6,
                 ($realtime - t_en) * 1e-3, VOUT_MIN);
        if (vout < VOUT_MIN) fail($sformatf("VOUT %0.3f V after %0.0f us", vout, T_START_MAX * 1e-3));
    endtask

    integer seed = SEED;

    initial begin
        // Reset: EN unknown, then low for four cycles
        iload = 40e-6;
        #(T_FIRST + 2 * T_CLK + 20.0);
        en = 1'b0;
        #(4 * T_CLK);
        checking = 1;
        check_known();
        if (gclk !== 1'b0 || enq !== 1'b0 || ready !== 1'b0)
            fail($sformatf("outputs after reset: GCLK %b ENQ %b READY %b", gclk, enq, ready));

        // Regulation at a few loads
        phase = "start-up";
        start_up(40e-6);
        phase = "regulation";
        hold_window(40e-6, 1.2, 15.0);
        hold_window(20e-6, 1.2, 15.0);
        hold_window(0.0, 1.2, 30.0);
        hold_window(40e-6, 1.08, 15.0);
        hold_window(40e-6, 1.32, 15.0);
        vin = 1.2;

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
        hold_window(40e-6, 1.2, 10.0);

        // Every check must have run
        if (pulses == 0) fail("no gated pulse seen");
        if (skipped_decisions == 0) fail("no skipped cycle seen");
        if (first_pulses < 2) fail($sformatf("first pulse after EN seen %0d times", first_pulses));
        if (ready_sets < 2) fail($sformatf("READY set %0d times", ready_sets));
        if (cut_pulses == 0) fail("EN never fell during a gated pulse");
        if (en_falls < 3) fail($sformatf("EN fell %0d times", en_falls));
        $display("checked: %0d gated pulses, %0d skipped decisions, %0d first pulses after EN, %0d READY sets, %0d EN falls, %0d during a pulse",
                 pulses, skipped_decisions, first_pulses, ready_sets, en_falls, cut_pulses);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
