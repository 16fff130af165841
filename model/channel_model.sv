// Channel real-number model around the control logic

`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ext_trigger,
    input  logic [4:0] trim,
    input  logic       charge_strobe,
    input  real        charge_electrons,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy,
    output logic       hit,
    output logic       wide_gate,
    output logic       csa_soft,
    output logic       dac_track,
    output logic       dac_top,
    output logic [7:0] dac_bits,
    output logic       compare_gate,
    output logic       disc_enable,
    output logic       disc_arm,
    output logic       csa_settle
);

    real vthr_v;
    real vped_v;
    real vrefh_v;
    real vcm_v;
    real out;
    real top;
    logic decision;
    logic wide_latched = 1'b1;
    logic compare_latched = 1'b0;
    logic wide_step;
    logic compare_clock;

    // Bench references
    initial begin
        vthr_v = 0.47;
        vped_v = 0.41;
        vrefh_v = 0.922;
        vcm_v = 0.8;
        void'($value$plusargs("vthr_v=%f", vthr_v));
        void'($value$plusargs("vped_v=%f", vped_v));
        void'($value$plusargs("vrefh_v=%f", vrefh_v));
        void'($value$plusargs("vcm_v=%f", vcm_v));
    end

    channel_control control (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (enable),
        .ext_trigger  (ext_trigger),
        .hit          (hit),
        .decision     (decision),
        .wide_gate    (wide_gate),
        .csa_soft     (csa_soft),
        .dac_track    (dac_track),
        .dac_top      (dac_top),
        .dac_bits     (dac_bits),
        .compare_gate (compare_gate),
        .disc_enable  (disc_enable),
        .disc_arm     (disc_arm),
        .csa_settle   (csa_settle),
        .code         (code),
        .valid        (valid),
        .busy         (busy)
    );

    // Clock gates as the kit's latches: the wide step is the high half of clk, the
    // comparator clock the low half
    always_latch if (!clk) wide_latched = wide_gate;
    always_latch if (clk) compare_latched = compare_gate;
    assign wide_step = clk && wide_latched;
    assign compare_clock = !clk && compare_latched;

    csa_model csa (
        .wide_step        (wide_step),
        .soft_step        (csa_soft),
        .settle           (csa_settle),
        .charge_strobe    (charge_strobe),
        .charge_electrons (charge_electrons),
        .out              (out)
    );

    disc_model disc (
        .enable (disc_enable),
        .arm    (disc_arm),
        .trim   (trim),
        .vin    (out),
        .vthr   (vthr_v),
        .hit    (hit)
    );

    sar_dac_model dac (
        .vin   (out),
        .vped  (vped_v),
        .vrefh (vrefh_v),
        .vcm   (vcm_v),
        .trk   (dac_track),
        .smpt  (dac_top),
        .bits  (dac_bits),
        .top   (top)
    );

    sar_comparator_model comparator (
        .clock    (compare_clock),
        .top      (top),
        .vcm      (vcm_v),
        .decision (decision)
    );

endmodule
