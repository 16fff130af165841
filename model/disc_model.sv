// Discriminator and trim DAC real-number model

`timescale 1ns / 1ps

module disc_model #(
    parameter real OFFSET_MV = 0.0,
    parameter real TRIM_LSB_MV = 2.8,
    parameter real DELAY_NS = 30.0
) (
    input  logic       enable,
    input  logic       arm,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        vthr,
    output logic       hit
);

    real offset_mv;
    real trim_lsb_mv;
    real delay_ns;
    real trip_v;
    logic above;
    logic fired;

    initial begin
        offset_mv = OFFSET_MV;
        trim_lsb_mv = TRIM_LSB_MV;
        delay_ns = DELAY_NS;
        void'($value$plusargs("disc_offset_mv=%f", offset_mv));
        void'($value$plusargs("trim_lsb_mv=%f", trim_lsb_mv));
        void'($value$plusargs("disc_delay_ns=%f", delay_ns));
        fired = 1'b0;
    end

    // Input level at which the output flips: the offset is that of mid trim, between codes 15 and 16
    always @* trip_v = vthr + 1e-3 * (offset_mv + (real'(trim) - 15.5) * trim_lsb_mv);

    always @* above = enable && vin >= trip_v;

    // The delay is a plusarg, so Verilator cannot see that it is never zero
    /* verilator lint_off ZERODLY */
    always @(above) fired <= #(delay_ns) above;
    /* verilator lint_on ZERODLY */

    // Arm low pulls the output down at once
    assign hit = fired && arm;

endmodule
