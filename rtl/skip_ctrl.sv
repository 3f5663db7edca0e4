// Skip-mode clock control

module skip_ctrl #(
    parameter int READY_RUN = 2  // at least 2
) (
    input  logic clk,
    input  logic en,
    input  logic pump,
    output logic gclk,
    output logic enq,
    output logic ready
);

    logic en_meta;
    logic en_sync;
    logic gate;
    logic [READY_RUN-2:0] above;

    // Synchronise EN; EN low clears both flops at once
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end

    // Gate the pump clock
    // The kit's latch clock gate holds the decision through the high phase,
    // so only whole pulses pass.
    assign gate = en_sync & pump;
    sg13g2_lgcp_1 icg (.GCLK(gclk), .CLK(clk), .GATE(gate));

    // Hold the last plate low until the first gated pulse after EN
    always_ff @(posedge gclk or negedge en)
        if (!en) enq <= 1'b0;
        else     enq <= 1'b1;

    // Take the decision once a cycle; READY after READY_RUN above threshold
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            above <= '0;
            ready <= 1'b0;
        end else if (en_sync) begin
            above <= {above, !pump};
            if (!pump && &above)
                ready <= 1'b1;
        end

endmodule
