// Channel model bench for timed charges and requests

`timescale 1ns / 1ps

module model_channel_bench;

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

    real rst_n_ns = 300.0;
    real enable_ns = 500.0;
    real ext_ns = -1.0;
    real charge_ns = -1.0;
    real charge_e = 0.0;
    real stop_ns = 10000.0;
    int  trim_code = 16;

    channel_model dut (.*);

    // Take the schedule from plusargs
    initial begin
        void'($value$plusargs("rst_n_ns=%f", rst_n_ns));
        void'($value$plusargs("enable_ns=%f", enable_ns));
        void'($value$plusargs("ext_ns=%f", ext_ns));
        void'($value$plusargs("charge_ns=%f", charge_ns));
        void'($value$plusargs("charge_e=%f", charge_e));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("trim=%d", trim_code));
        trim = trim_code[4:0];
    end

    // 5 MHz clock, first rising edge at 100 ns as in the channel decks
    initial begin
        #100.5;
        forever begin
            clk = 1'b1;
            #100;
            clk = 1'b0;
            #100;
        end
    end

    initial begin
        #(rst_n_ns) rst_n = 1'b1;
    end

    initial begin
        #(enable_ns) enable = 1'b1;
    end

    // One clock of ext_trigger
    initial begin
        if (ext_ns >= 0.0) begin
            #(ext_ns) ext_trigger = 1'b1;
            #200 ext_trigger = 1'b0;
        end
    end

    // The charge lands in the middle of its 20 ns pulse
    initial begin
        if (charge_ns >= 0.0) begin
            #(charge_ns + 10.0);
            charge_electrons = charge_e;
            charge_strobe = 1'b1;
            #1 charge_strobe = 1'b0;
        end
    end

    // Report releases, hits and conversions
    always @(negedge csa_soft) $display("release %0.3f", $realtime);
    always @(posedge hit) $display("hit %0.3f", $realtime);
    always @(posedge disc_arm) $display("arm %0.3f", $realtime);
    always @(posedge valid) $display("valid %0.3f %0d", $realtime, code);

    initial begin
        #(stop_ns);
        $display("end %0.3f", $realtime);
        $finish(0);
    end

endmodule
