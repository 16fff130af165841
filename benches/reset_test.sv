// Control logic reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 200.0;
    localparam int AFTER_RELEASE = 24;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       ext_trigger;
    logic       hit;
    logic       decision;
    logic       wide_gate;
    logic       csa_soft;
    logic       dac_track;
    logic       dac_top;
    logic [7:0] dac_bits;
    logic       compare_gate;
    logic       disc_enable;
    logic       disc_arm;
    logic [7:0] code;
    logic       valid;
    logic       busy;

    logic       clock_on;
    int         cases;
    int         checks;

    channel_control dut (.*);

    // Run the clock only when asked, so that it can also sit unknown
    initial clk = 1'bx;
    always begin
        #(PERIOD / 2);
        if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Report every output bit that is unknown
    task automatic look(input string label, input string name, input logic [7:0] value,
                        input int width);
        for (int index = 0; index < width; index++)
            if ($isunknown(value[index]))
                $display("unknown %s %0t %s[%0d] %b", label, $time, name, index, value[index]);
    endtask

    task automatic check(input string label);
        checks++;
        look(label, "wide_gate", wide_gate, 1);
        look(label, "csa_soft", csa_soft, 1);
        look(label, "dac_track", dac_track, 1);
        look(label, "dac_top", dac_top, 1);
        look(label, "dac_bits", dac_bits, 8);
        look(label, "compare_gate", compare_gate, 1);
        look(label, "disc_enable", disc_enable, 1);
        look(label, "disc_arm", disc_arm, 1);
        look(label, "code", code, 8);
        look(label, "valid", valid, 1);
        look(label, "busy", busy, 1);
    endtask

    // Hold reset with the inputs at a value or unknown, release it and watch
    task automatic run_case(input int number, input logic [3:0] held, input logic [3:0] released,
                            input logic clock_running);
        string label;
        label = $sformatf("case%0d", number);
        $display("%s: inputs %b in reset, %b after, clock %s", label, held, released,
                 clock_running ? "running" : "unknown");
        clock_on = 1'b0;
        clk = clock_running ? 1'b0 : 1'bx;
        {enable, ext_trigger, hit, decision} = held;

        // Assert reset from an unknown level
        rst_n = 1'bx;
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(label);
        clock_on = clock_running;
        repeat (3) begin
            #(PERIOD);
            check(label);
        end

        // Release between clock edges with the inputs known
        clock_on = 1'b0;
        clk = 1'b0;
        {enable, ext_trigger, hit, decision} = released;
        #(PERIOD / 4);
        clock_on = 1'b1;
        #(PERIOD / 4);
        rst_n = 1'b1;
        repeat (AFTER_RELEASE) begin
            #(PERIOD / 2);
            check(label);
        end
        cases++;
    endtask

    initial begin
        cases = 0;
        checks = 0;
        clock_on = 1'b0;

        // Every input unknown in reset, then each known combination
        for (int value = 0; value < 16; value++)
            run_case(value, 4'bxxxx, value[3:0], value[0]);

        // Every input at each value throughout
        for (int value = 0; value < 16; value++)
            run_case(16 + value, value[3:0], value[3:0], 1'b1);

        // Unknown clock and inputs, released to zero
        run_case(32, 4'bxxxx, 4'b0000, 1'b0);

        $display("checked %0d cases, %0d samples", cases, checks);
        $finish;
    end

endmodule
