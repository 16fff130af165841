// Channel model bench for threshold scans

`timescale 1ns / 1ps

module model_scan_bench;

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
    real step_e = 100.0;
    int  levels = 1;
    int  repeats = 1;
    int  trim_code = 16;
    int  strobes = 0;
    int  hits;

    channel_model dut (.*);

    initial begin
        void'($value$plusargs("first_e=%f", first_e));
        void'($value$plusargs("step_e=%f", step_e));
        void'($value$plusargs("levels=%d", levels));
        void'($value$plusargs("repeats=%d", repeats));
        void'($value$plusargs("trim=%d", trim_code));
        trim = trim_code[4:0];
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

    initial begin
        #300 rst_n = 1'b1;
        #200 enable = 1'b1;
    end

    always @(posedge valid) strobes++;

    // Give up after 80 cycles an injection, without the end line, so that a hang fails
    initial begin
        #1;
        #(10000.0 + 16000.0 * levels * repeats);
        $display("timeout %0.3f", $realtime);
        $finish(0);
    end

    // Inject half a cycle into the first unblanked cycle, then wait for the next reset,
    // which a conversion or the periodic reset brings
    initial begin
        @(posedge disc_arm);
        #100;
        for (int level = 0; level < levels; level++) begin
            hits = 0;
            for (int shot = 0; shot < repeats; shot++) begin
                strobes = 0;
                charge_electrons = first_e + level * step_e;
                charge_strobe = 1'b1;
                #1 charge_strobe = 1'b0;
                @(negedge csa_soft);
                if (strobes > 0) hits++;
                #300;
            end
            $display("level %0d %0d", level, hits);
        end
        $display("end %0.3f", $realtime);
        $finish(0);
    end

endmodule
