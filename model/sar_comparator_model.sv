// StrongARM comparator real-number model

`timescale 1ns / 1ps

module sar_comparator_model #(
    parameter real OFFSET_MV = 0.0
) (
    input  logic clock,
    input  real  top,
    input  real  vcm,
    output logic decision
);

    real offset_mv;

    initial begin
        offset_mv = OFFSET_MV;
        void'($value$plusargs("comparator_offset_mv=%f", offset_mv));
        decision = 1'b0;
    end

    // A high decision keeps the trial bit: the input is at or above the trial level
    always @(posedge clock) decision <= (top - vcm) < 1e-3 * offset_mv;

endmodule
