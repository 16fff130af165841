// Channel conversion control

module channel_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ext_trigger,
    input  logic       hit,
    input  logic       decision,
    output logic       csa_reset,
    output logic       csa_soft,
    output logic       dac_track,
    output logic       dac_top,
    output logic [7:0] dac_bits,
    output logic       comparator_clock,
    output logic       disc_enable,
    output logic       disc_arm,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy
);

    // Periodic reset after 64 idle cycles
    localparam logic [5:0] LAST_IDLE = 6'd63;

    typedef enum logic [1:0] {IDLE, SAMPLE, DECIDE} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [7:0] trial;
    logic [5:0] idle_count;
    logic       reset_cycle;
    logic       periodic;
    logic       blank;
    logic       wide_open;
    logic       decide_toggle;
    logic       decide_seen;
    logic [1:0] reset_sync;
    logic [1:0] enable_sync;
    logic [1:0] arm_delay;
    logic       hit_first;
    logic       hit_second;
    logic       start;
    logic       abort_periodic;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    wire run = reset_sync[1];

    // Synchronise enable, arm two cycles later
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable_sync <= 2'b00;
            arm_delay   <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            arm_delay   <= enable_sync[1] ? {arm_delay[0], 1'b1} : 2'b00;
        end

    assign disc_enable = enable_sync[1];
    assign disc_arm    = arm_delay[1];

    // Hit synchroniser, blanked through reset cycles and the cycle after them
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hit_first  <= 1'b0;
            hit_second <= 1'b0;
        end else begin
            hit_first  <= hit & disc_arm & ~reset_cycle & ~blank & run;
            hit_second <= hit_first;
        end

    // The cycle in which the second flop holds the hit is the trigger cycle
    assign start = state == IDLE && (!reset_cycle || periodic) && !blank && run
                   && (hit_second || ext_trigger);

    // Sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            bit_index   <= 3'd7;
            trial       <= 8'd0;
            code        <= 8'd0;
            valid       <= 1'b0;
            reset_cycle <= 1'b1;
            periodic    <= 1'b0;
            blank       <= 1'b0;
            idle_count  <= 6'd0;
        end else if (!run) begin
            reset_cycle <= 1'b1;
            periodic    <= 1'b0;
        end else begin
            valid <= 1'b0;
            blank <= reset_cycle & ~abort_periodic;

            case (state)
                IDLE: begin
                    if (start) begin
                        state       <= SAMPLE;
                        reset_cycle <= 1'b0;
                        periodic    <= 1'b0;
                        idle_count  <= 6'd0;
                    end else if (reset_cycle) begin
                        reset_cycle <= 1'b0;
                        periodic    <= 1'b0;
                        idle_count  <= 6'd0;
                    end else if (!blank) begin
                        // A captured hit defers the periodic reset
                        if (idle_count == LAST_IDLE && !hit_first) begin
                            reset_cycle <= 1'b1;
                            periodic    <= 1'b1;
                        end else if (idle_count != LAST_IDLE) begin
                            idle_count <= idle_count + 6'd1;
                        end
                    end
                end

                SAMPLE: begin
                    state     <= DECIDE;
                    bit_index <= 3'd7;
                    trial     <= 8'b1000_0000;
                end

                DECIDE: begin
                    trial[bit_index] <= decision;
                    if (bit_index == 3'd0) begin
                        state       <= IDLE;
                        code        <= {trial[7:1], decision};
                        valid       <= 1'b1;
                        reset_cycle <= 1'b1;
                    end else begin
                        trial[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

    // A hit captured at the edge that starts a periodic reset cancels it,
    // because the sequencer could only see that hit one edge later.
    assign abort_periodic = periodic & hit_first;

    // Open the wide reset switch at the falling edge of a reset cycle
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) wide_open <= 1'b0;
        else        wide_open <= reset_cycle & run;

    assign csa_reset = ~run | (reset_cycle & ~wide_open & ~abort_periodic);
    assign csa_soft  = ~run | (reset_cycle & ~abort_periodic);

    // Clock the comparator in the low half of each decision cycle
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)                 decide_toggle <= 1'b0;
        else if (state == DECIDE)   decide_toggle <= ~decide_toggle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) decide_seen <= 1'b0;
        else        decide_seen <= decide_toggle;

    assign comparator_clock = decide_toggle ^ decide_seen;

    // Track between conversions, hold from the end of the sample cycle
    assign dac_track = state != DECIDE;
    assign dac_top   = state != DECIDE;
    assign dac_bits  = state == DECIDE ? trial : 8'd0;
    assign busy      = state != IDLE || valid || start;

endmodule
