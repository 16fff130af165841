// Channel conversion control

module channel_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ext_trigger,
    input  logic       hit,
    input  logic       decision,
    output logic       wide_gate,
    output logic       csa_soft,
    output logic       dac_track,
    output logic       dac_top,
    output logic [7:0] dac_bits,
    output logic       compare_gate,
    output logic       disc_enable,
    output logic       disc_arm,
    output logic       csa_settle,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy
);

    // Periodic reset every 64 cycles, disc bias settling time, end of the CSA filter bypass
    localparam logic [5:0] PERIODIC_DUE = 6'd62;
    // The CSA's bias decaps charge at about their bias current, so after a supply ramp at
    // ss_cold they need about 6 us; the count leaves them that time before the arming reset
    localparam logic [4:0] SETTLE_CYCLES = 5'd31;
    localparam logic [4:0] SETTLE_OPEN = 5'd27;

    typedef enum logic [2:0] {IDLE, SAMPLE, DECIDE, RESET, BLANK} state_t;

    state_t     state;
    state_t     next_state;
    logic [2:0] bit_index;
    logic [5:0] since_reset;
    logic [1:0] reset_sync;
    logic [1:0] enable_sync;
    logic [4:0] settle_count;
    logic       settle_due;
    logic       settle_next;
    logic       arm_after_reset;
    logic       hit_first;
    logic       hit_second;
    logic       hit_armed;
    logic       soft_hit;
    logic [2:0] ext_sync;
    logic       pending;
    logic       periodic_due;
    logic       unblanked;
    logic       converting;
    logic       overload;
    logic       run;
    logic       ext_rise;
    logic       requested;
    logic       in_use;
    logic       start;
    logic       trigger;
    logic       reset_wanted;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // Synchronise the disc output and the external trigger
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hit_first  <= 1'b0;
            hit_second <= 1'b0;
            hit_armed  <= 1'b0;
            ext_sync   <= 3'b000;
        end else begin
            hit_first  <= hit & disc_arm;
            hit_second <= hit_first;
            hit_armed  <= disc_arm;
            ext_sync   <= {ext_sync[1:0], ext_trigger};
        end

    assign ext_rise = ext_sync[1] & ~ext_sync[2];

    // A hit or a conversion holds the settle count, so that the bypass never rises inside it
    assign in_use = hit_first || hit_second || start || converting;

    // Enable the disc, let its bias settle, reset the CSA, then arm
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable_sync     <= 2'b00;
            settle_count    <= 5'd0;
            settle_due      <= 1'b0;
            arm_after_reset <= 1'b0;
            disc_arm        <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            if (!enable_sync[1]) begin
                settle_count    <= 5'd0;
                settle_due      <= 1'b0;
                arm_after_reset <= 1'b0;
                disc_arm        <= 1'b0;
            end else if (!disc_arm && !arm_after_reset) begin
                if (settle_count == SETTLE_CYCLES) begin
                    settle_due      <= 1'b1;
                    arm_after_reset <= 1'b1;
                end else if (!in_use) begin
                    settle_count <= settle_count + 5'd1;
                end
            end else begin
                if (state == RESET) settle_due <= 1'b0;
                // A reset already running when the count ends arms the disc, so drop its request
                if (arm_after_reset && state == BLANK) begin
                    arm_after_reset <= 1'b0;
                    settle_due      <= 1'b0;
                    disc_arm        <= 1'b1;
                end
            end
        end

    assign disc_enable = enable_sync[1];

    // Bypass the CSA bias filters for the first cycles of the settle count only. A disabled
    // channel keeps its CSA biased as in hold, with the bypass open.
    assign settle_next = enable_sync[1] && !disc_arm && !arm_after_reset && !in_use
                         && settle_count < SETTLE_OPEN;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) csa_settle <= 1'b1;
        else        csa_settle <= settle_next;

    // Hold an external request until a conversion serves it, which waits for arm
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        pending <= 1'b0;
        else if (!run)     pending <= 1'b0;
        else if (start)    pending <= 1'b0;
        else if (ext_rise) pending <= 1'b1;

    assign requested = disc_arm && (pending || ext_rise);

    // A disc level seen in the first idle cycle after a blank is stale charge
    assign trigger = (hit_second && !unblanked) || requested;
    assign start = run && state == IDLE && !wide_gate && trigger;

    // Next state
    always_comb begin
        next_state = state;
        if (!run) begin
            next_state = RESET;
        end else begin
            case (state)
                IDLE:    if (wide_gate) next_state = RESET;
                         else if (start) next_state = SAMPLE;
                SAMPLE:  next_state = DECIDE;
                DECIDE:  if (bit_index == 3'd0) next_state = RESET;
                RESET:   next_state = BLANK;
                BLANK:   if (overload) next_state = RESET;
                         else next_state = IDLE;
                default: next_state = IDLE;
            endcase
        end
    end

    // Sequence and successive approximation
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= RESET;
            bit_index    <= 3'd7;
            dac_bits     <= 8'd0;
            code         <= 8'd0;
            valid        <= 1'b0;
            since_reset  <= 6'd0;
            periodic_due <= 1'b0;
            unblanked    <= 1'b0;
            converting   <= 1'b0;
            overload     <= 1'b0;
            soft_hit     <= 1'b0;
        end else begin
            state        <= next_state;
            valid        <= 1'b0;
            // Arm rises as the blank ends, so after the arming reset the stale-charge
            // check waits for the first sample that the armed disc could reach.
            unblanked    <= state == BLANK || (unblanked && !hit_armed);
            periodic_due <= run && next_state == IDLE && state == IDLE
                            && since_reset >= PERIODIC_DUE;
            since_reset  <= next_state == RESET ? 6'd0
                            : since_reset == 6'd63 ? since_reset : since_reset + 6'd1;

            if (next_state == SAMPLE) converting <= 1'b1;
            else if (state == RESET) converting <= 1'b0;

            // Repeat the reset after a hit above half scale, because one wide step leaves
            // the input node a few millivolts off after a full-scale swing at slow corners.
            if (state == DECIDE && bit_index == 3'd0) overload <= dac_bits[7];
            else if (state == BLANK) overload <= 1'b0;

            // Keep the disc level taken at the end of the soft step for the first idle cycle.
            // The level taken as the wide switch closes is the conversion's own, so it is left out.
            if (state == BLANK) soft_hit <= hit_first;
            else if (state != IDLE) soft_hit <= 1'b0;

            if (state == SAMPLE) begin
                bit_index <= 3'd7;
                dac_bits  <= 8'b1000_0000;
            end else if (state == DECIDE) begin
                if (bit_index == 3'd0) begin
                    code     <= {dac_bits[7:1], decision};
                    valid    <= 1'b1;
                    dac_bits <= 8'd0;
                end else begin
                    dac_bits[bit_index]        <= decision;
                    dac_bits[bit_index - 3'd1] <= 1'b1;
                    bit_index                  <= bit_index - 3'd1;
                end
            end
        end

    // Decide a reset at the falling edge, from the first flop's newest value. Only an armed
    // request cancels a periodic reset, and nothing cancels the reset after enable.
    assign reset_wanted = (state == DECIDE && bit_index == 3'd0)
                          || (state == BLANK && overload)
                          || (state == IDLE && settle_due)
                          || (state == IDLE && periodic_due && !hit_first && !requested)
                          || (state == IDLE && unblanked && (hit_first || soft_hit));

    // The wide step is this gate through a kit clock gate on clk, so that it
    // closes for the high half of the next cycle without a glitch. While the CSA's bias
    // settles, the wide step closes every cycle, so that the output cannot run into a rail
    // and leave the input node off its operating point at the arming reset.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) wide_gate <= 1'b1;
        else        wide_gate <= !run || reset_wanted || (settle_next && state == IDLE);

    // Switch controls, each a flop. While the bias settles, the weak path stays closed, so
    // that the held output cannot run into a rail and push the sinks into triode.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            csa_soft     <= 1'b1;
            dac_track    <= 1'b1;
            dac_top      <= 1'b1;
            compare_gate <= 1'b0;
        end else begin
            csa_soft     <= next_state == RESET || (settle_next && next_state == IDLE);
            dac_track    <= next_state != DECIDE;
            dac_top      <= next_state != DECIDE;
            compare_gate <= next_state == DECIDE;
        end

    // Raise busy at the falling edge that commits the trigger cycle to a conversion, and
    // drop it eleven cycles later in the blanked cycle, so that it never pulses for a
    // trigger that a reset overrides at the same edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) busy <= 1'b0;
        else        busy <= run && ((state == IDLE && !reset_wanted && trigger)
                                    || (busy && state != BLANK));

endmodule
