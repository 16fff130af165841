// Control logic reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 200.0;
    localparam int AFTER_RELEASE = 24;

    // Ports of channel_control, the data inputs as one vector and a check of every output
    `include "reset_ports.svh"

    logic clock_on;
    int   cases;
    int   checks;

    channel_control dut (.*);

    // Run the clock only when asked, so that it can also sit unknown
    initial clk = 1'bx;
    always begin
        #(PERIOD / 2);
        if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Report every output bit that is unknown
    task automatic look(input string label, input string name, input logic [63:0] value,
                        input int width);
        for (int index = 0; index < width; index++)
            if ($isunknown(value[index]))
                $display("unknown %s %0t %s[%0d] %b", label, $time, name, index, value[index]);
    endtask

    task automatic check(input string label);
        checks++;
        check_outputs(label);
    endtask

    // Hold reset with the inputs at a value or unknown, release it and watch
    task automatic run_case(input int number, input logic [INPUTS-1:0] held,
                            input logic [INPUTS-1:0] released, input logic clock_running);
        string label;
        label = $sformatf("case%0d", number);
        $display("%s: inputs %b in reset, %b after, clock %s", label, held, released,
                 clock_running ? "running" : "unknown");
        clock_on = 1'b0;
        clk = clock_running ? 1'b0 : 1'bx;
        drive(held);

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
        drive(released);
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
        logic [INPUTS-1:0] value;
        cases = 0;
        checks = 0;
        clock_on = 1'b0;

        // Every input unknown in reset, then each known combination
        for (int count = 0; count < 2 ** INPUTS; count++) begin
            value = count;
            run_case(count, 'x, value, value[0]);
        end

        // Every input at each value throughout
        for (int count = 0; count < 2 ** INPUTS; count++) begin
            value = count;
            run_case(2 ** INPUTS + count, value, value, 1'b1);
        end

        // Unknown clock and inputs, released to zero
        run_case(2 ** (INPUTS + 1), 'x, '0, 1'b0);

        $display("checked %0d cases, %0d samples", cases, checks);
        $finish;
    end

endmodule
