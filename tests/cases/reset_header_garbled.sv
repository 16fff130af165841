module channel_control (
    input  logic       clk,
    input  logic       rst_n,
    inout  wire        pad,
    output logic       valid
);
endmodule
