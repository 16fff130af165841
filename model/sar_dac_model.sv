// SAR capacitor DAC real-number model

`timescale 1ns / 1ps

module sar_dac_model #(
    parameter real ATTENUATION = 0.93,
    parameter real INJECTION_MV = 0.0
) (
    input  real        vin,
    input  real        vped,
    input  real        vrefh,
    input  real        vcm,
    input  logic       trk,
    input  logic       smpt,
    input  logic [7:0] bits,
    output real        top
);

    // Bit capacitors as shares of the array (bits and dummy unit)
    real weight [8];
    real attenuation;
    real injection_mv;
    real held;
    real value;
    real level;

    initial begin
        attenuation = ATTENUATION;
        injection_mv = INJECTION_MV;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            value = real'(1 << bit_index) / 256.0;
            void'($value$plusargs($sformatf("dac_weight%0d=%%f", bit_index), value));
            weight[bit_index] = value;
        end
        void'($value$plusargs("dac_attenuation=%f", attenuation));
        void'($value$plusargs("dac_injection_mv=%f", injection_mv));
        held = 0.0;
    end

    // Sample the input when the top plate opens
    always @(negedge smpt) held = vin;

    // Bottom plates at vped, or vrefh where a bit is set, once they leave the input
    always @* begin
        level = 0.0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (bits[bit_index]) level = level + weight[bit_index];
        if (smpt) top = vcm;
        else if (trk) top = vcm + 1e-3 * injection_mv + attenuation * (vin - held);
        else top = vcm + 1e-3 * injection_mv
                   + attenuation * (vped - held + (vrefh - vped) * level);
    end

endmodule
