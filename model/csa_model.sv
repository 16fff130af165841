// CSA real-number model

`timescale 1ns / 1ps

module csa_model #(
    parameter real GAIN_UV_PER_E = 4.0,
    parameter real BASELINE_V = 0.45,
    parameter real TAU_HOLD_NS = 60.0,
    parameter real TAU_RESET_NS = 5.0,
    parameter real TAU_SOFT_NS = 130.0,
    parameter real ENC_E = 0.0,
    parameter real SETTLE_SHIFT_V = 0.078,
    parameter real STEP_NS = 1.0
) (
    input  logic wide_step,
    input  logic soft_step,
    input  logic settle,
    input  logic charge_strobe,
    input  real  charge_electrons,
    output real  out
);

    real gain_uv_per_e;
    real baseline_v;
    real tau_hold_ns;
    real tau_reset_ns;
    real tau_soft_ns;
    real enc_e;
    real settle_shift_v;
    real level;
    int unsigned seed;

    // Charge held on the feedback capacitor, as the settled output above the baseline
    real stored;
    logic moving;

    // Take parameters from plusargs where the bench gives them
    initial begin
        gain_uv_per_e = GAIN_UV_PER_E;
        baseline_v = BASELINE_V;
        tau_hold_ns = TAU_HOLD_NS;
        tau_reset_ns = TAU_RESET_NS;
        tau_soft_ns = TAU_SOFT_NS;
        enc_e = ENC_E;
        settle_shift_v = SETTLE_SHIFT_V;
        seed = 32'd1;
        void'($value$plusargs("csa_gain_uv_per_e=%f", gain_uv_per_e));
        void'($value$plusargs("csa_baseline_v=%f", baseline_v));
        void'($value$plusargs("csa_tau_hold_ns=%f", tau_hold_ns));
        void'($value$plusargs("csa_tau_reset_ns=%f", tau_reset_ns));
        void'($value$plusargs("csa_tau_soft_ns=%f", tau_soft_ns));
        void'($value$plusargs("csa_enc_e=%f", enc_e));
        void'($value$plusargs("csa_settle_shift_v=%f", settle_shift_v));
        void'($value$plusargs("seed=%d", seed));
        if (seed == 0) seed = 32'd1;
        stored = 0.0;
        out = baseline_v;
        moving = 1'b1;
    end

    // Uniform draw in (0, 1) from a xorshift generator, the same in every simulator
    function automatic real uniform();
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return (real'(seed) + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        real first;
        real second;
        first = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // Integrate the charge
    always @(posedge charge_strobe) begin
        stored = stored + gain_uv_per_e * 1e-6 * charge_electrons;
        moving = 1'b1;
    end

    // Freeze the reset noise at the end of the soft step
    always @(negedge soft_step) begin
        if (!wide_step) begin
            stored = stored + gain_uv_per_e * 1e-6 * enc_e * normal();
            moving = 1'b1;
        end
    end

    always @(posedge wide_step or posedge soft_step or settle) moving = 1'b1;

    // The start-up bypass and bias kick lift the output while settle is high
    always @* level = baseline_v + (settle ? settle_shift_v : 0.0);

    // Drain through the reset paths and settle the output, while anything moves
    always begin
        wait (moving);
        #(STEP_NS);
        if (wide_step) stored = stored * $exp(-STEP_NS / tau_reset_ns);
        else if (soft_step) stored = stored * $exp(-STEP_NS / tau_soft_ns);
        if (wide_step) out = level + stored;
        else out = out + (level + stored - out) * (1.0 - $exp(-STEP_NS / tau_hold_ns));
        moving = ((wide_step || soft_step) && (stored > 1e-9 || stored < -1e-9))
                 || (out - level - stored) > 1e-7 || (out - level - stored) < -1e-7;
    end

endmodule
