// Skip-mode clock control

module skip_ctrl (
    input  logic clk,
    input  logic en,
    input  logic pump,
    output logic gclk,
    output logic enq,
    output logic ready
);

    // READY is set by two decisions in a row above threshold and cleared by
    // CLEAR_RUN in a row below it. A pulse lifts VOUT by 40 to 90 mV against
    // a droop of 10 to 13 mV a cycle, so in regulation the comparator says
    // "below" once in a row (the model at the three corners, 0 to 50 uA);
    // four in a row is an overload or a start-up.
    localparam int CLEAR_RUN = 4;  // at least 3

    logic en_meta;
    logic en_sync;
    logic gate;
    logic above;                     // the last decision was above threshold
    logic [CLEAR_RUN-2:1] below;     // below[i]: the last i+1 decisions were below
    logic set_ready;
    logic clear_ready;

    // Synchronise EN; EN low clears both flops at once
    // EN itself is the first flop's D: it is high whenever the flop is out of reset
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end

    // Gate the pump clock
    // The kit's latch clock gate holds the decision through the high phase,
    // so only whole pulses pass.
    assign gate = en_sync & pump;
    sg13g2_lgcp_1 icg (.GCLK(gclk), .CLK(clk), .GATE(gate));

    // Hold the last plate low until the first gated pulse after EN
    // EN itself is the D: it is high whenever the flop is out of reset
    always_ff @(posedge gclk or negedge en)
        if (!en) enq <= 1'b0;
        else     enq <= en;

    // Decision runs, taken at each rising edge of CLK
    // The synchronised EN clears them, so they leave reset on a clock edge.
    // Each run bit follows from PUMP and the bit before it, so with the
    // comparator saying "below" every cycle, as at power-up with EN already
    // high, READY is low after CLEAR_RUN edges from any state, unknown ones
    // in simulation too.
    assign set_ready   = !pump && above;
    assign clear_ready = pump && below[CLEAR_RUN-2];

    always_ff @(posedge clk or negedge en_sync)
        if (!en_sync) begin
            above <= 1'b0;
            below <= '0;
            ready <= 1'b0;
        end else begin
            above <= !pump;
            below[1] <= pump && !above;
            for (int i = 2; i <= CLEAR_RUN - 2; i++)
                below[i] <= pump && below[i-1];
            ready <= set_ready || (ready && !clear_ready);
        end

endmodule
