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

    // Pump core under continuous pumping: mean output current as the core
    // under its drivers charges 200 pF under 40 uA from a cold start, read
    // as the output passes 0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 2.85 and 3.0 V
    // (model_start bench; defaults from its tt run at commit 7cb7f68). A
    // pulse that follows a pulse in the cycle before, or the first after EN
    // rises, delivers this current over one cycle; a pulse after an idle
    // cycle in skip mode delivers the equation's charge. CONT_TABLE = 0
    // gives every pulse the equation's.
    parameter bit  CONT_TABLE = 1'b1,
    parameter real I_0V3    = 276.04e-6, // A
    parameter real I_0V6    = 200.53e-6,
    parameter real I_1V0    = 230.25e-6,
    parameter real I_1V5    = 256.58e-6,
    parameter real I_2V0    = 264.09e-6,
    parameter real I_2V5    = 242.98e-6,
    parameter real I_2V85   = 226.60e-6,
    parameter real I_3V0    = 217.96e-6,

    // Output
    parameter real C_LOAD   = 200e-12,   // F
    parameter real R_DIV    = 1.546e6,   // divider string from VOUT, ohm
    parameter real V_CLAMP  = 0.7,       // clamp diode drop, VOUT held at vin - V_CLAMP, V
    parameter real VOUT0    = 0.0,       // output at t = 0, V

    // Comparator and divider; RATIO_SEL1, R_DIV_SEL1, TAU_DIV and TAP_SHARE
    // from the model bench at tt, commit 38290f0
    parameter real RATIO    = 4.9484,    // VOUT over the tap, SEL low (3.0 V)
    parameter real RATIO_SEL1 = 5.4542,  // VOUT over the tap, SEL high (3.3 V)
    parameter real R_DIV_SEL1 = 1.4992e6, // divider from VOUT at SEL high, ohm
    parameter real VREF     = 0.6,       // V
    // added to the tap; from the trip points under the whole-circuit
    // fixture's 1 GOhm node shunts, model bench at tt (see the model document)
    parameter real OFFSET   = -2.88e-3,  // V
    parameter real T_CMPCLK = 9.21,      // CLK falling to the comparator clock, ns
    parameter real T_DECIDE = 1.0,       // comparator clock to decision, ns

    // Divider tap. With the top string Rt and capacitor Ct, the bottom Rb and
    // the tap's whole capacitance C_tap (Ct, the bottom capacitors and, at
    // SEL high, the switched one):
    //   C_tap·dVtap/dt = Ct·dVout/dt + (Vout − Vtap)/Rt − Vtap/Rb
    // The speed-up capacitors match the strings (Ct/C_tap = 1/RATIO at each
    // level), so the lag Vtap − Vout/RATIO obeys
    //   d(lag)/dt = −lag/TAU_DIV,  TAU_DIV = (Rt || Rb)·C_tap = Rt·Ct
    // at either level: the tap follows VOUT at once and lags only a change
    // of the ratio. The switched capacitor Cs holds no charge while SEL is
    // low, so SEL rising shares the tap down by TAP_SHARE = Cs/(C_tap + Cs)
    // of itself at once; SEL falling leaves the tap where it was.
    parameter real TAU_DIV  = 6039.0,    // ns
    parameter real TAP_SHARE = 0.0870,

    // Supply charge
    parameter real Q_LOSS   = 5.7e-12,   // per pulse beyond (N+1) times the charge out, C
    parameter real I_FIXED  = 7.75e-6,   // clock gate and comparator, A

    parameter real DT       = 0.25       // integration step, ns
) (
    input  logic clk,
    input  logic en,
    input  logic sel = 1'b0,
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
    real t_last_pulse;
    logic from_rest;
    logic below;
    real tap;
    real lag;
    real ratio;
    logic level;
    logic started;

    // Continuous-pumping table
    localparam int LEVELS = 8;
    real v_level [LEVELS];
    real i_level [LEVELS];

    // Output current under continuous pumping at VOUT: the table between its
    // levels, its lowest entry below them, and a straight line from its
    // highest entry to no current at the open-circuit level VOC above them
    function automatic real i_continuous(input real v, input real v_open);
        if (v <= v_level[0]) return i_level[0];
        for (int k = 1; k < LEVELS; k++)
            if (v <= v_level[k])
                return i_level[k-1] + (i_level[k] - i_level[k-1]) * (v - v_level[k-1]) / (v_level[k] - v_level[k-1]);
        if (v >= v_open) return 0.0;
        return i_level[LEVELS-1] * (v_open - v) / (v_open - v_level[LEVELS-1]);
    endfunction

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
        t_last_pulse = -1e9;
        from_rest = 1'b1;
        lag = 0.0;
        ratio = RATIO;
        tap = VOUT0 / RATIO;
        started = 1'b0;
        v_level = '{0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 2.85, 3.0};
        i_level = '{I_0V3, I_0V6, I_1V0, I_1V5, I_2V0, I_2V5, I_2V85, I_3V0};
    end

    // Charge a gated pulse delivers at the present output: from idle the
    // equation's, (Voc - VOUT)/(R f) with R = N/((C+Cs)f)
    always @(posedge gclk) begin
        c_total = C + CS;
        voc = vin + N * (C / c_total * vin - VSW) - VSO;
        r_out = N / (c_total * F_CLK);
        // after a pulse in the cycle before, or from rest: the core's
        // continuous current
        if (CONT_TABLE && (from_rest || $realtime - t_last_pulse < 1.5e9 / F_CLK))
            q_pulse = i_continuous(vout, voc) / F_CLK;
        else
            q_pulse = (voc - vout) / (r_out * F_CLK);
        if (q_pulse < 0.0) q_pulse = 0.0;
        t_last_pulse = $realtime;
        from_rest = 1'b0;
        q_pending = q_pending + q_pulse;
        q_supply = q_supply + (N + 1) * q_pulse + Q_LOSS;
    end

    always #(DT) begin
        // Level select: the first step takes SEL's level as it stands, a
        // later change of ratio keeps the tap's charge
        if (!started || sel !== level) begin
            if (started && sel) tap = tap * (1.0 - TAP_SHARE);
            level = sel;
            ratio = level ? RATIO_SEL1 : RATIO;
            lag = started ? tap - vout / ratio : 0.0;
            started = 1'b1;
        end

        // Output node: pulse charge in, load and divider out
        dq = q_pending * (1.0 - $exp(-DT / TAU));
        q_pending = q_pending - dq;
        i_pump = dq / (DT * 1e-9);
        vout = vout + (i_pump - iload - vout / (level ? R_DIV_SEL1 : R_DIV)) * DT * 1e-9 / C_LOAD;
        q_supply = q_supply + I_FIXED * DT * 1e-9;
        // EN low lets the plates rest
        if (!en) from_rest = 1'b1;

        // Clamp diode from the supply
        if (vout < vin - V_CLAMP) begin
            q_supply = q_supply + (vin - V_CLAMP - vout) * C_LOAD;
            vout = vin - V_CLAMP;
        end

        // Divider tap
        lag = lag * $exp(-DT / TAU_DIV);
        tap = vout / ratio + lag;
    end

    // Comparator: one decision a cycle, after CLK falls
    always @(negedge clk) begin
        #(T_CMPCLK);
        below = tap + OFFSET < VREF;
        pump <= #(T_DECIDE) below;
    end

endmodule
