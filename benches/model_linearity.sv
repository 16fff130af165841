// Channel model bench for a fine ramp through the ADC

`timescale 1ns / 1ps

module model_linearity_bench;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       ext_trigger = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       charge_strobe = 1'b0;
    real        charge_electrons = 0.0;
    logic [7:0] code;
    logic       valid;
    logic       busy;
    logic       hit;
    logic       wide_gate;
    logic       csa_soft;
    logic       dac_track;
    logic       dac_top;
    logic [7:0] dac_bits;
    logic       compare_gate;
    logic       disc_enable;
    logic       disc_arm;
    logic       csa_settle;

    real first_e = 0.0;
    real step_e = 1.0;
    int  count = 16;

    channel_model dut (.*);

    initial begin
        void'($value$plusargs("first_e=%f", first_e));
        void'($value$plusargs("step_e=%f", step_e));
        void'($value$plusargs("count=%d", count));
    end

    initial begin
        #100.5;
        forever begin
            clk = 1'b1;
            #100;
            clk = 1'b0;
            #100;
        end
    end

    // Arm the disc with the threshold above the ADC range, so that every conversion is a
    // request and the CSA leaves its start-up state
    initial begin
        #300 rst_n = 1'b1;
        dut.vthr_v = 2.0;
        enable = 1'b1;
    end

    // Give up after 20 cycles a conversion, without the end line, so that a hang fails
    initial begin
        #1;
        #(10000.0 + 4000.0 * count);
        $display("timeout %0.3f", $realtime);
        $finish(0);
    end

    // Place each charge after a reset release and request its conversion
    initial begin
        @(posedge disc_arm);
        for (int step = 0; step < count; step++) begin
            @(negedge csa_soft);
            // A code of 128 or more repeats the reset, so wait for the second release
            if (dut.control.overload) @(negedge csa_soft);
            #50;
            charge_electrons = first_e + step * step_e;
            charge_strobe = 1'b1;
            #1 charge_strobe = 1'b0;
            #10 ext_trigger = 1'b1;
            #200 ext_trigger = 1'b0;
            @(posedge valid);
            $display("code %0d %0d", step, code);
        end
        $display("end %0.3f", $realtime);
        $finish(0);
    end

endmodule
