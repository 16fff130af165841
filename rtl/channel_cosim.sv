// Control wrapper for d_cosim

module channel_cosim (
    input  logic [5:0]  inputs,
    output logic [25:0] outputs
);

    channel_control control (
        .clk          (inputs[5]),
        .rst_n        (inputs[4]),
        .enable       (inputs[3]),
        .ext_trigger  (inputs[2]),
        .hit          (inputs[1]),
        .decision     (inputs[0]),
        .csa_settle   (outputs[25]),
        .wide_gate    (outputs[24]),
        .csa_soft     (outputs[23]),
        .dac_track    (outputs[22]),
        .dac_top      (outputs[21]),
        .dac_bits     (outputs[20:13]),
        .compare_gate (outputs[12]),
        .disc_enable  (outputs[11]),
        .disc_arm     (outputs[10]),
        .valid        (outputs[9]),
        .busy         (outputs[8]),
        .code         (outputs[7:0])
    );

endmodule
