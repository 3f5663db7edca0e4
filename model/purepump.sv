// purepump real-number model

`timescale 1ns / 1ps

module purepump_model #(
    // Pump core: Vout = Vin + N[C/(C+Cs)·Vclk − Vsw − Iout/((C+Cs)f)] − Vso
    // Defaults from the tt figures of the CI run of commit e9e5917: pulse bench
    // voc_v 4.51 V and q_out_pc 12.67 pC at 3.0 V, divider i_uA 1.94, and the
    // regulation bench's power split at 40 uA (drivers and core 224.1 uW for
    // 3.31 M pulses a second, clock gate and comparator 9.3 uW).
    parameter int  N        = 3,
    parameter real C        = 24.6e-12,  // flying capacitor a stage, F
    parameter real CS       = 0.57e-12,  // stray capacitance a stage, F
    parameter real VSW      = 0.053,     // NCP-2 switch drop, V
    parameter real VSO      = 0.05,      // output switch drop, V
    parameter real F_CLK    = 20e6,      // pump clock, Hz
    parameter real TAU      = 5.0,       // charge delivery time constant of a pulse, ns

    // Output
    parameter real C_LOAD   = 200e-12,   // F
    parameter real R_DIV    = 1.546e6,   // divider string from VOUT, ohm
    parameter real V_CLAMP  = 0.7,       // clamp diode drop, VOUT held at vin - V_CLAMP, V
    parameter real VOUT0    = 0.0,       // output at t = 0, V

    // Comparator and divider
    parameter real RATIO    = 4.9484,    // VOUT over the tap
    parameter real VREF     = 0.6,       // V
    parameter real OFFSET   = 0.49e-3,   // added to the tap, V
    parameter real T_CMPCLK = 9.21,      // CLK falling to the comparator clock, ns
    parameter real T_DECIDE = 1.0,       // comparator clock to decision, ns

    // Supply charge
    parameter real Q_LOSS   = 5.7e-12,   // per pulse beyond (N+1) times the charge out, C
    parameter real I_FIXED  = 7.75e-6,   // clock gate and comparator, A

    parameter real DT       = 0.25       // integration step, ns
) (
    input  logic clk,
    input  logic en,
    input  real  vin,
    input  real  iload,
    output real  vout,
    output logic pump,
    output logic gclk,
    output logic enq,
    output logic ready,
    output real  q_supply
);

    real c_total;
    real r_out;
    real voc;
    real q_pending;
    real q_pulse;
    real i_pump;
    real dq;
    logic below;

    // Skip-mode clock control, the RTL itself
    skip_ctrl ctrl (
        .clk  (clk),
        .en   (en),
        .pump (pump),
        .gclk (gclk),
        .enq  (enq),
        .ready(ready)
    );

    initial begin
        vout = VOUT0;
        q_supply = 0.0;
        q_pending = 0.0;
        pump = 1'b0;
    end

    // Charge a gated pulse delivers at the present output
    always @(posedge gclk) begin
        c_total = C + CS;
        voc = vin + N * (C / c_total * vin - VSW) - VSO;
        r_out = N / (c_total * F_CLK);
        q_pulse = (voc - vout) / (r_out * F_CLK);
        if (q_pulse < 0.0) q_pulse = 0.0;
        q_pending = q_pending + q_pulse;
        q_supply = q_supply + (N + 1) * q_pulse + Q_LOSS;
    end

    // Output node: pulse charge in, load and divider out
    always #(DT) begin
        dq = q_pending * (1.0 - $exp(-DT / TAU));
        q_pending = q_pending - dq;
        i_pump = dq / (DT * 1e-9);
        vout = vout + (i_pump - iload - vout / R_DIV) * DT * 1e-9 / C_LOAD;
        q_supply = q_supply + I_FIXED * DT * 1e-9;

        // Clamp diode from the supply
        if (vout < vin - V_CLAMP) begin
            q_supply = q_supply + (vin - V_CLAMP - vout) * C_LOAD;
            vout = vin - V_CLAMP;
        end
    end

    // Comparator: one decision a cycle, after CLK falls
    always @(negedge clk) begin
        #(T_CMPCLK);
        below = vout / RATIO + OFFSET < VREF;
        pump <= #(T_DECIDE) below;
    end

endmodule
