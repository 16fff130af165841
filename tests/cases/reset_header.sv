// Control with a wide input and a start-up output

module channel_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] mode,
    input  logic       hit,
    output logic       csa_settle,
    output logic [7:0] code
);

endmodule
