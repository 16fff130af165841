// Control logic bench around the channel model

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 200.0;
    localparam real FIRST_EDGE = 100.5;
    localparam real STEP = 10.0;
    localparam real GRID = 3.3;
    localparam real ELECTRONS = 15000.0;
    localparam real OVERLOAD_ELECTRONS = 118000.0;
    localparam int  HALF_SCALE_CODE = 128;
    localparam real EXPECTED_LSB = 30.0;
    localparam real GAIN_TOLERANCE = 0.12;
    localparam int  CODE_TOLERANCE = 1;
    localparam int  PERIODIC_CYCLES = 64;
    localparam int  SETTLE_CYCLES = 31;
    localparam int  BLANK_EDGES = 3;
    localparam int  TOP_EDGES = 3;
    localparam int  VALID_EDGES = 11;
    localparam int  OBSERVE_CYCLES = 30;
    localparam int  ARM_CYCLES = 40;
    localparam int  SETTLE_OPEN = 27;
    localparam int  CONVERSION_CYCLES = 11;
    localparam real SUBTHRESHOLD_ELECTRONS = 4000.0;
    localparam real HELD_BELOW_V = 0.005;

    // Event kinds
    localparam int VALID = 0;
    localparam int WIDE = 1;
    localparam int HIT = 2;
    localparam int ARM_RISE = 3;
    localparam int ARM_FALL = 4;
    localparam int ENABLE_FALL = 5;
    localparam int SOFT_END = 6;
    localparam int TOP_OPEN = 7;
    localparam int SETTLE_RISE = 8;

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

    int  cases = 0;
    int  failures = 0;
    int  races = 0;
    int  due = 0;
    int  dropped = 0;
    int  window_dropped = 0;
    int  reference_code;
    int  pedestal_code;
    int  only_group = -1;
    real last_wide = -1.0e9;
    real lost_charges [5] = '{SUBTHRESHOLD_ELECTRONS, 6000.0, 9000.0, 11000.0, ELECTRONS};
    real wide_gap = 0.0;

    // Events of the run, as times and codes
    real valid_times [$];
    int  valid_codes [$];
    real wide_times [$];
    real hit_times [$];
    real arm_rise_times [$];
    real arm_fall_times [$];
    real enable_fall_times [$];
    real soft_end_times [$];
    real top_open_times [$];
    real settle_rise_times [$];

    // State of the settle and busy monitors
    real settle_rose = -1.0;
    real settle_changed = -1.0e9;
    bit  enabled_before = 1'b0;
    real busy_rose = -1.0;
    int  busy_strobes = 0;

    channel_model dut (.*);

    // 5 MHz clock with edges off the charge grid
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Record the events
    always @(posedge valid) begin
        valid_times.push_back($realtime);
        #0.5 valid_codes.push_back(code);
    end
    always @(posedge wide_gate) begin
        wide_gap = $realtime - last_wide;
        last_wide = $realtime;
        wide_times.push_back($realtime);
    end
    always @(posedge hit) hit_times.push_back($realtime);
    always @(posedge disc_arm) arm_rise_times.push_back($realtime);
    always @(negedge disc_arm) arm_fall_times.push_back($realtime);
    always @(negedge disc_enable) enable_fall_times.push_back($realtime);
    always @(negedge csa_soft) soft_end_times.push_back($realtime);
    always @(negedge dac_top) top_open_times.push_back($realtime);
    always @(posedge csa_settle) settle_rise_times.push_back($realtime);

    // Hold csa_settle to its contract: high in reset, one pulse of 12 cycles after enable,
    // never while disabled, and steady from trigger to valid
    always @(csa_settle) begin
        if (rst_n === 1'b1) begin
            if (busy) fail($sformatf("settle_%0.0fns", $realtime), "csa_settle moved in a conversion");
            if (csa_settle) begin
                settle_rose = $realtime;
            end else if (settle_rose >= 0.0 && disc_enable
                         && !same($realtime - settle_rose, SETTLE_OPEN * PERIOD)) begin
                fail($sformatf("settle_%0.0fns", $realtime),
                     $sformatf("bypass pulse of %0.1f ns", $realtime - settle_rose));
            end
            if (!csa_settle) settle_rose = -1.0;
        end
        settle_changed = $realtime;
    end
    always @(negedge rst_n) settle_rose = -1.0;
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b0 && csa_settle !== 1'b1)
            fail($sformatf("settle_%0.0fns", $realtime), "csa_settle low in reset");
        if (rst_n === 1'b1 && csa_settle && !disc_enable && !enabled_before)
            fail($sformatf("settle_%0.0fns", $realtime), "csa_settle high while disabled");
        enabled_before = disc_enable;
    end

    // Every busy interval holds exactly one conversion, unless rst_n cuts it short
    always @(posedge busy) begin
        busy_rose = $realtime;
        busy_strobes = 0;
        if ($realtime - settle_changed < PERIOD / 2 + 1.0)
            fail($sformatf("settle_%0.0fns", $realtime), "csa_settle moved at the trigger edge");
    end
    always @(posedge valid) begin
        if (!busy) fail($sformatf("busy_%0.0fns", $realtime), "valid strobe outside busy");
        busy_strobes++;
    end
    always @(negedge busy) begin
        if (rst_n === 1'b1 && (busy_strobes != 1
                               || !same($realtime - busy_rose, CONVERSION_CYCLES * PERIOD)))
            fail($sformatf("busy_%0.0fns", $realtime),
                 $sformatf("busy for %0.1f ns with %0d strobes", $realtime - busy_rose,
                           busy_strobes));
    end

    function automatic real next_edge(input real time_ns);
        return FIRST_EDGE + PERIOD * ($floor((time_ns - FIRST_EDGE) / PERIOD) + 1.0);
    endfunction

    function automatic real edges_after(input real time_ns, input int count);
        return next_edge(time_ns) + PERIOD * (count - 1);
    endfunction

    function automatic bit same(input real first, input real second);
        return first - second < 1.0 && second - first < 1.0;
    endfunction

    // A disc edge this close to a clock edge may be taken by either edge
    function automatic bit near_edge(input real time_ns);
        real offset;
        offset = time_ns - FIRST_EDGE - PERIOD * $floor((time_ns - FIRST_EDGE) / PERIOD);
        return offset < 0.05 || offset > PERIOD - 0.05;
    endfunction

    // Event lists by kind, since Icarus passes no queue to a function
    function automatic int size_of(input int kind);
        case (kind)
            VALID: return valid_times.size();
            WIDE: return wide_times.size();
            HIT: return hit_times.size();
            ARM_RISE: return arm_rise_times.size();
            ARM_FALL: return arm_fall_times.size();
            ENABLE_FALL: return enable_fall_times.size();
            SOFT_END: return soft_end_times.size();
            TOP_OPEN: return top_open_times.size();
            SETTLE_RISE: return settle_rise_times.size();
            default: return 0;
        endcase
    endfunction

    function automatic real event_at(input int kind, input int index);
        case (kind)
            VALID: return valid_times[index];
            WIDE: return wide_times[index];
            HIT: return hit_times[index];
            ARM_RISE: return arm_rise_times[index];
            ARM_FALL: return arm_fall_times[index];
            ENABLE_FALL: return enable_fall_times[index];
            SOFT_END: return soft_end_times[index];
            TOP_OPEN: return top_open_times[index];
            SETTLE_RISE: return settle_rise_times[index];
            default: return -1.0;
        endcase
    endfunction

    function automatic int count_between(input int kind, input real start, input real stop);
        int count = 0;
        for (int index = 0; index < size_of(kind); index++)
            if (event_at(kind, index) > start && event_at(kind, index) < stop) count++;
        return count;
    endfunction

    function automatic real first_after(input int kind, input real start);
        for (int index = 0; index < size_of(kind); index++)
            if (event_at(kind, index) > start) return event_at(kind, index);
        return -1.0;
    endfunction

    function automatic real last_before(input int kind, input real stop);
        real found = -1.0;
        for (int index = 0; index < size_of(kind); index++)
            if (event_at(kind, index) < stop) found = event_at(kind, index);
        return found;
    endfunction

    // Drop the events of earlier cases
    task automatic forget;
        valid_times.delete();
        valid_codes.delete();
        wide_times.delete();
        hit_times.delete();
        arm_rise_times.delete();
        arm_fall_times.delete();
        enable_fall_times.delete();
        soft_end_times.delete();
        top_open_times.delete();
        settle_rise_times.delete();
    endtask

    task automatic fail(input string name, input string message);
        failures++;
        $display("fail %s: %s", name, message);
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic inject(input real electrons);
        charge_electrons = electrons;
        charge_strobe = 1'b1;
        #1 charge_strobe = 1'b0;
    endtask

    task automatic request;
        ext_trigger = 1'b1;
        #(PERIOD) ext_trigger = 1'b0;
    endtask

    // Wait for a periodic reset and return its deciding edge
    task automatic periodic_reference(input string name, output real deciding);
        deciding = -1.0;
        for (int attempt = 0; attempt < 4 && deciding < 0.0; attempt++) begin
            @(posedge wide_gate);
            #0.1;
            if (wide_gap > (PERIODIC_CYCLES - 4) * PERIOD) begin
                if (wide_gap < PERIODIC_CYCLES * PERIOD - 1.0
                    || wide_gap > PERIODIC_CYCLES * PERIOD + 1.0)
                    fail(name, $sformatf("periodic reset after %0.1f ns", wide_gap));
                deciding = last_wide - PERIOD / 2;
            end
        end
        if (deciding < 0.0) begin
            fail(name, "no periodic reset");
            deciding = $realtime;
        end
    endtask

    // Check one conversion of a charge, or none, from a disc edge
    task automatic check_conversion(input string name, input real start, input real stop,
                                    input real fired, input bit converts, input int expected);
        int   strobes;
        real  strobe;
        real  taken;
        strobes = count_between(VALID, start, stop);
        if (converts) due++;
        else dropped++;
        if (!converts) begin
            if (strobes != 0) fail(name, $sformatf("%0d strobes where none is due", strobes));
            return;
        end
        if (strobes != 1) begin
            fail(name, $sformatf("%0d strobes where one is due", strobes));
            return;
        end
        strobe = first_after(VALID, start);
        foreach (valid_times[index])
            if (valid_times[index] == strobe
                && (valid_codes[index] < expected - CODE_TOLERANCE
                    || valid_codes[index] > expected + CODE_TOLERANCE))
                fail(name, $sformatf("code %0d, expected %0d", valid_codes[index], expected));
        if (fired < 0.0) return;
        taken = next_edge(fired);
        if (!same(strobe, taken + VALID_EDGES * PERIOD))
            fail(name, $sformatf("strobe %0.1f ns after the disc fired", strobe - fired));
        if (count_between(TOP_OPEN, start, stop) == 0
            || !same(first_after(TOP_OPEN, start), taken + TOP_EDGES * PERIOD))
            fail(name, "top plate not opened three edges after the disc fired");
        if (count_between(WIDE, start, taken + (VALID_EDGES - 1) * PERIOD) != 0)
            fail(name, "the CSA was reset before the conversion");
    endtask

    // Check that a conversion sampled the CSA in hold, at least three edges after a release
    task automatic check_hold(input string name, input real start, input real stop);
        real opened;
        real released;
        opened = first_after(TOP_OPEN, start);
        if (opened < 0.0 || opened > stop) return;
        released = last_before(SOFT_END, opened);
        if (released >= 0.0 && opened - released < TOP_EDGES * PERIOD - 1.0)
            fail(name, $sformatf("sampled %0.1f ns after a release", opened - released));
    endtask

    // Expected fate of a disc edge near a reset decided at an edge
    function automatic bit survives(input real fired, input real deciding);
        real taken;
        taken = next_edge(fired);
        return taken <= deciding + 0.5 || taken > deciding + BLANK_EDGES * PERIOD + 0.5;
    endfunction

    // Arm the channel after a start or a disable
    task automatic arm(input string name);
        enable = 1'b1;
        for (int cycle = 0; cycle < ARM_CYCLES && !disc_arm; cycle++) #(PERIOD);
        if (!disc_arm) fail(name, "never armed");
        #(2 * PERIOD + GRID);
    endtask

    // Hit at every step of the periodic reset window
    task automatic hit_case(input int number, input real offset);
        string name;
        real   deciding;
        real   strobe;
        real   fired;
        bit    converts;
        name = $sformatf("hit%0d_%0.1fns", number, offset);
        forget();
        periodic_reference(name, deciding);
        strobe = deciding + offset;
        wait_until(strobe);
        inject(ELECTRONS);
        wait_until(strobe + OBSERVE_CYCLES * PERIOD);
        fired = first_after(HIT, strobe);
        if (fired < 0.0 || fired > strobe + 2 * PERIOD) begin
            fired = -1.0;
            converts = 1'b0;
        end else begin
            converts = survives(fired, deciding)
                       && survives(fired, deciding + PERIODIC_CYCLES * PERIOD);
            if (near_edge(fired)) begin
                races++;
                converts = count_between(VALID, strobe, $realtime) != 0;
            end
        end
        check_conversion(name, strobe, $realtime, fired, converts, reference_code);
        check_hold(name, strobe, $realtime);
        cases++;
    endtask

    // External request at every step of the same window
    task automatic request_case(input int number, input real offset);
        string name;
        real   deciding;
        real   start;
        name = $sformatf("request%0d_%0.1fns", number, offset);
        forget();
        periodic_reference(name, deciding);
        start = deciding + offset;
        wait_until(start);
        request();
        wait_until(start + OBSERVE_CYCLES * PERIOD);
        check_conversion(name, start, $realtime, -1.0, 1'b1, pedestal_code);
        if (count_between(VALID, start, start + 20 * PERIOD) != 1)
            fail(name, "not served within 20 cycles");
        check_hold(name, start, $realtime);
        cases++;
    endtask

    // Enable rising at every phase, offset from the deciding edge of a periodic reset
    task automatic enable_rise_case(input int number, input real offset);
        string name;
        real   deciding;
        real   rise;
        real   armed;
        real   enabled;
        real   resetting;
        name = $sformatf("enable_rise%0d_%0.1fns", number, offset);
        forget();
        enable = 1'b0;
        periodic_reference(name, deciding);
        rise = deciding + offset;
        wait_until(rise);
        enable = 1'b1;
        wait_until(rise + ARM_CYCLES * PERIOD);
        armed = first_after(ARM_RISE, rise);
        if (armed < 0.0) begin
            fail(name, "never armed");
        end else begin
            enabled = edges_after(rise, 2);
            if (disc_enable !== 1'b1) fail(name, "disc not enabled");
            // The wide step starts half a cycle after its gate rises
            resetting = last_before(WIDE, armed) + PERIOD / 2;
            if (resetting < enabled + SETTLE_CYCLES * PERIOD - 1.0)
                fail(name, $sformatf("armed after a reset %0.1f ns after the disc was enabled",
                                     resetting - enabled));
            if (!same(armed, resetting + 2 * PERIOD))
                fail(name, "not armed at the end of the reset's blanked cycle");
            if (count_between(WIDE, armed, armed + 20 * PERIOD) != 0)
                fail(name, "reset again after arm");
        end
        if (count_between(VALID, rise - PERIOD, $realtime) != 0)
            fail(name, "strobe without charge");
        if (count_between(HIT, rise - PERIOD, $realtime) != 0)
            fail(name, "hit without charge");
        cases++;
    endtask

    // Charge at every step from enable to after arm
    task automatic arm_case(input int number, input real offset);
        string name;
        real   rise;
        real   strobe;
        real   armed;
        real   fired;
        bit    converts;
        name = $sformatf("before_arm%0d_%0.1fns", number, offset);
        forget();
        enable = 1'b0;
        #(4 * PERIOD);
        rise = next_edge($realtime) + GRID;
        wait_until(rise);
        enable = 1'b1;
        strobe = rise + offset;
        wait_until(strobe);
        inject(ELECTRONS);
        wait_until(strobe > rise + ARM_CYCLES * PERIOD ? strobe + OBSERVE_CYCLES * PERIOD
                                                       : rise + (ARM_CYCLES + OBSERVE_CYCLES) * PERIOD);
        armed = first_after(ARM_RISE, rise);
        fired = first_after(HIT, strobe);
        if (armed < 0.0) begin
            fail(name, "never armed");
            converts = 1'b0;
        end else if (fired < 0.0 || fired > (strobe > armed ? strobe : armed) + 2 * PERIOD) begin
            fired = -1.0;
            converts = 1'b0;
        end else begin
            // The first armed sample is one edge after arm, and a disc already high there is stale
            converts = next_edge(fired) > armed + PERIOD + 0.5;
            if (near_edge(fired) && !same(fired, armed)) begin
                races++;
                converts = count_between(VALID, strobe, $realtime) != 0;
            end
        end
        check_conversion(name, strobe, $realtime, converts ? fired : -1.0, converts,
                         reference_code);
        cases++;
    endtask

    // Enable falling at every phase across a conversion
    task automatic enable_fall_case(input int number, input real offset);
        string name;
        real   strobe;
        real   fall;
        real   disarmed;
        real   fired;
        bit    converts;
        name = $sformatf("enable_fall%0d_%0.1fns", number, offset);
        forget();
        strobe = next_edge($realtime) + 2 * PERIOD + GRID;
        fall = strobe + offset;
        fork
            begin
                wait_until(strobe);
                inject(ELECTRONS);
            end
            begin
                wait_until(fall);
                enable = 1'b0;
            end
        join
        wait_until(strobe + OBSERVE_CYCLES * PERIOD);
        disarmed = first_after(ARM_FALL, fall);
        if (!same(disarmed, edges_after(fall, 3))) fail(name, "not disarmed at the third edge");
        if (!same(first_after(ENABLE_FALL, fall), edges_after(fall, 2)))
            fail(name, "disc not disabled at the second edge");
        fired = first_after(HIT, strobe);
        converts = fired >= 0.0 && fired < disarmed && next_edge(fired) <= disarmed + 0.5;
        check_conversion(name, strobe, $realtime, converts ? fired : -1.0, converts,
                         reference_code);

        // No trigger while disabled
        inject(ELECTRONS);
        #(OBSERVE_CYCLES * PERIOD);
        if (count_between(HIT, fall + 3 * PERIOD, $realtime) != 0)
            fail(name, "hit while disabled");
        if (count_between(VALID, strobe + OBSERVE_CYCLES * PERIOD, $realtime) != 0)
            fail(name, "strobe while disabled");
        arm(name);
        if (count_between(VALID, strobe + OBSERVE_CYCLES * PERIOD, $realtime) != 0)
            fail(name, "strobe from charge taken while disabled");
        cases++;
    endtask

    // Reset at every phase across a conversion, then a clean restart
    task automatic reset_case(input int number, input real offset);
        string name;
        real   strobe;
        real   drop;
        real   fired;
        bit    completes;
        name = $sformatf("reset%0d_%0.1fns", number, offset);
        forget();
        strobe = next_edge($realtime) + 2 * PERIOD + GRID;
        drop = strobe + offset;
        fork
            begin
                wait_until(strobe);
                inject(ELECTRONS);
            end
            begin
                wait_until(drop);
                rst_n = 1'b0;
            end
        join
        #(3 * PERIOD);
        if ({wide_gate, csa_soft, dac_track, dac_top, compare_gate, disc_enable, disc_arm,
             valid, busy, code, dac_bits} !== {7'b1111000, 2'b00, 8'd0, 8'd0})
            fail(name, "outputs not at their reset values");
        fired = first_after(HIT, strobe);
        completes = fired >= 0.0 && fired < drop && next_edge(fired) + VALID_EDGES * PERIOD < drop;
        check_conversion(name, strobe, $realtime, completes ? fired : -1.0, completes,
                         reference_code);
        rst_n = 1'b1;
        arm(name);
        if (count_between(VALID, drop, $realtime) != 0) fail(name, "strobe in the restart");
        strobe = $realtime;
        inject(ELECTRONS);
        #(OBSERVE_CYCLES * PERIOD);
        check_conversion(name, strobe, $realtime, first_after(HIT, strobe), 1'b1,
                         reference_code);
        cases++;
    endtask

    // Second hit at every step across a conversion, its reset and blank
    task automatic second_hit_case(input int number, input real offset);
        string name;
        real   strobe;
        real   second;
        real   first_fired;
        real   fired;
        real   opened;
        real   reset_edge;
        real   deciding;
        bit    converts;
        int    strobes;
        name = $sformatf("second_hit%0d_%0.1fns", number, offset);
        forget();

        // Start from a reset, since a second charge drained in a soft step can stay below
        // the threshold until the next reset
        periodic_reference(name, deciding);
        strobe = deciding + 10 * PERIOD + GRID;
        second = strobe + offset;
        wait_until(strobe);
        inject(ELECTRONS);
        wait_until(second);
        inject(ELECTRONS);
        wait_until(second + OBSERVE_CYCLES * PERIOD);
        first_fired = first_after(HIT, strobe);
        if (first_fired < 0.0 || first_fired > strobe + 2 * PERIOD) begin
            fail(name, "the first hit never fired");
        end else begin
            // The wide step of the conversion's reset erases the second charge, and a disc
            // edge up to the end of its blanked cycle is stale
            reset_edge = next_edge(first_fired) + VALID_EDGES * PERIOD;
            opened = next_edge(first_fired) + TOP_EDGES * PERIOD;
            fired = first_after(HIT, first_fired);
            converts = fired >= 0.0 && next_edge(fired) > reset_edge + 2 * PERIOD + 0.5
                       && fired < (second > reset_edge ? second : reset_edge) + 2 * PERIOD;
            if (fired >= 0.0 && near_edge(fired)) begin
                races++;
                converts = count_between(VALID, strobe, $realtime) > 1;
            end
            strobes = count_between(VALID, strobe, $realtime);
            if (strobes != 1 + converts)
                fail(name, $sformatf("%0d strobes where %0d are due", strobes, 1 + converts));
            else if (converts)
                check_conversion(name, reset_edge + 1.0, $realtime, fired, 1'b1, reference_code);
            if (second > opened && strobes >= 1 && valid_codes.size() >= 1
                && (valid_codes[0] < reference_code - CODE_TOLERANCE
                    || valid_codes[0] > reference_code + CODE_TOLERANCE))
                fail(name, $sformatf("first code %0d, expected %0d", valid_codes[0],
                                     reference_code));
            if (converts) due++;
            else dropped++;
        end
        check_hold(name, strobe, $realtime);
        cases++;
    endtask

    // Request at every step from the start of a conversion to after its blank
    task automatic busy_request_case(input int number, input real offset);
        string name;
        real   strobe;
        real   fired;
        real   start;
        real   served;
        real   converted;
        name = $sformatf("busy_request%0d_%0.1fns", number, offset);
        forget();
        strobe = next_edge($realtime) + 2 * PERIOD + GRID;
        wait_until(strobe);
        inject(ELECTRONS);
        #(PERIOD);
        fired = first_after(HIT, strobe);
        start = (fired < 0.0 ? strobe : next_edge(fired) + 2 * PERIOD) + offset;
        wait_until(start);
        request();
        wait_until(start + OBSERVE_CYCLES * PERIOD);
        converted = fired < 0.0 ? strobe : next_edge(fired) + VALID_EDGES * PERIOD + 1.0;
        if (fired < 0.0) fail(name, "the hit never fired");
        else check_conversion(name, strobe, converted, fired, 1'b1, reference_code);
        if (count_between(VALID, converted, $realtime) != 1) begin
            fail(name, $sformatf("%0d strobes for the request",
                                 count_between(VALID, converted, $realtime)));
        end else begin
            served = first_after(VALID, converted);
            foreach (valid_times[index])
                if (valid_times[index] == served
                    && (valid_codes[index] < pedestal_code - CODE_TOLERANCE
                        || valid_codes[index] > pedestal_code + CODE_TOLERANCE))
                    fail(name, $sformatf("pedestal code %0d, expected %0d", valid_codes[index],
                                         pedestal_code));
        end
        check_hold(name, start, $realtime);
        cases++;
    endtask

    // Request at every step across the repeated reset after a hit above half scale
    task automatic overload_case(input int number, input real offset);
        string name;
        real   strobe;
        real   fired;
        real   converted;
        real   start;
        real   served;
        name = $sformatf("overload%0d_%0.1fns", number, offset);
        forget();
        strobe = next_edge($realtime) + 2 * PERIOD + GRID;
        wait_until(strobe);
        inject(OVERLOAD_ELECTRONS);
        #(PERIOD);
        fired = first_after(HIT, strobe);
        if (fired < 0.0) begin
            fail(name, "the hit never fired");
            cases++;
            return;
        end
        converted = next_edge(fired) + VALID_EDGES * PERIOD;
        start = converted - PERIOD + offset;
        wait_until(start);
        request();
        wait_until(start + OBSERVE_CYCLES * PERIOD);

        // One conversion above half scale, then two resets
        if (count_between(VALID, strobe, converted + 1.0) != 1)
            fail(name, $sformatf("%0d strobes for the hit",
                                 count_between(VALID, strobe, converted + 1.0)));
        else if (valid_codes[0] < HALF_SCALE_CODE)
            fail(name, $sformatf("code %0d, below half scale", valid_codes[0]));
        if (count_between(WIDE, converted - PERIOD, converted + 4 * PERIOD) != 2)
            fail(name, $sformatf("%0d wide steps after the conversion where two are due",
                                 count_between(WIDE, converted - PERIOD, converted + 4 * PERIOD)));

        // Serve the request once, after the repeated reset
        if (count_between(VALID, converted + 1.0, $realtime) != 1) begin
            fail(name, $sformatf("%0d strobes for the request",
                                 count_between(VALID, converted + 1.0, $realtime)));
        end else begin
            served = first_after(VALID, converted + 1.0);
            foreach (valid_times[index])
                if (valid_times[index] == served
                    && (valid_codes[index] < pedestal_code - CODE_TOLERANCE
                        || valid_codes[index] > pedestal_code + CODE_TOLERANCE))
                    fail(name, $sformatf("pedestal code %0d, expected %0d", valid_codes[index],
                                         pedestal_code));
        end
        check_hold(name, start, $realtime);
        cases++;
    endtask

    // Check that the periodic resets in an interval keep their spacing, and count them
    task automatic check_periodic(input string name, input real start, input real stop,
                                  input int least);
        real previous;
        int  count;
        previous = -1.0;
        count = 0;
        foreach (wide_times[index])
            if (wide_times[index] > start && wide_times[index] < stop) begin
                if (previous >= 0.0 && !same(wide_times[index] - previous, PERIODIC_CYCLES * PERIOD))
                    fail(name, $sformatf("reset %0.1f ns after the one before",
                                         wide_times[index] - previous));
                previous = wide_times[index];
                count++;
            end
        if (count < least)
            fail(name, $sformatf("%0d periodic resets where %0d are due", count, least));
    endtask

    // Check one pedestal strobe after a moment, and none before it
    task automatic check_pedestal(input string name, input real start, input real after,
                                  input real stop);
        real served;
        if (count_between(VALID, start, after) != 0)
            fail(name, $sformatf("%0d strobes before arm", count_between(VALID, start, after)));
        if (count_between(VALID, after, stop) != 1) begin
            fail(name, $sformatf("%0d strobes for the request after arm",
                                 count_between(VALID, after, stop)));
            return;
        end
        served = first_after(VALID, after);
        foreach (valid_times[index])
            if (valid_times[index] == served
                && (valid_codes[index] < pedestal_code - CODE_TOLERANCE
                    || valid_codes[index] > pedestal_code + CODE_TOLERANCE))
                fail(name, $sformatf("pedestal code %0d, expected %0d", valid_codes[index],
                                     pedestal_code));
    endtask

    // Check the reset after enable, arm, and the one bypass pulse between them
    task automatic check_arming(input string name, input real rise, output real armed);
        real enabled;
        real resetting;
        armed = first_after(ARM_RISE, rise);
        if (armed < 0.0) begin
            fail(name, "never armed");
            return;
        end
        enabled = edges_after(rise, 2);
        resetting = last_before(WIDE, armed) + PERIOD / 2;
        if (resetting < enabled + SETTLE_CYCLES * PERIOD - 1.0)
            fail(name, $sformatf("armed after a reset %0.1f ns after the disc was enabled",
                                 resetting - enabled));
        if (!same(armed, resetting + 2 * PERIOD))
            fail(name, "not armed at the end of the reset's blanked cycle");
        if (count_between(SETTLE_RISE, rise, armed) != 1)
            fail(name, $sformatf("%0d bypass pulses between enable and arm",
                                 count_between(SETTLE_RISE, rise, armed)));
    endtask

    // Request while disabled, held over two periodic periods, then enable
    task automatic disabled_request_case(input int number, input real offset);
        string name;
        real   deciding;
        real   start;
        real   rise;
        real   armed;
        name = $sformatf("disabled_request%0d_%0.1fns", number, offset);
        forget();
        enable = 1'b0;
        periodic_reference(name, deciding);
        start = deciding + offset;
        wait_until(start);
        request();
        wait_until(deciding + (3 * PERIODIC_CYCLES + 2) * PERIOD + GRID);
        check_periodic(name, deciding, $realtime, 3);
        if (csa_settle) fail(name, "csa_settle high while disabled");
        rise = $realtime;
        enable = 1'b1;
        wait_until(rise + (ARM_CYCLES + OBSERVE_CYCLES) * PERIOD);
        check_arming(name, rise, armed);
        if (armed >= 0.0) check_pedestal(name, start, armed, $realtime);
        check_hold(name, start, $realtime);
        cases++;
    endtask

    // Request at every step from before enable to after arm
    task automatic settling_request_case(input int number, input real offset);
        string name;
        real   rise;
        real   start;
        real   armed;
        name = $sformatf("settling_request%0d_%0.1fns", number, offset);
        forget();
        enable = 1'b0;
        #(4 * PERIOD);
        rise = next_edge($realtime) + GRID;
        start = rise + offset;
        fork
            begin
                wait_until(rise);
                enable = 1'b1;
            end
            begin
                wait_until(start);
                request();
            end
        join
        wait_until((start > rise ? start : rise) + (ARM_CYCLES + OBSERVE_CYCLES) * PERIOD);
        check_arming(name, rise, armed);
        if (armed >= 0.0) check_pedestal(name, start, armed, $realtime);
        check_hold(name, start, $realtime);
        cases++;
    endtask

    // Reference hit after a hit that is lost, once the lost charge has been reset
    task automatic lost_hit_case(input int number, input real electrons, input real offset);
        string name;
        real   deciding;
        real   strobe;
        real   reference;
        real   served;
        bit    taken;
        name = $sformatf("lost%0d_%0.0fe_%0.1fns", number, electrons, offset);
        forget();
        periodic_reference(name, deciding);
        strobe = deciding + offset;
        wait_until(strobe);
        inject(electrons);
        taken = 1'b0;
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            wait_until(edges_after(strobe, edge_count) - 0.01);
            if (hit) taken = 1'b1;
        end

        // Charge that no clock edge saw on the disc stays on Cf until the next periodic reset
        if (taken) begin
            reference = deciding + 20 * PERIOD + GRID;
        end else begin
            periodic_reference(name, deciding);
            reference = deciding + 10 * PERIOD + GRID;
        end
        wait_until(reference);
        inject(ELECTRONS);
        wait_until(reference + OBSERVE_CYCLES * PERIOD);
        if (count_between(VALID, reference, $realtime) != 1) begin
            fail(name, $sformatf("%0d strobes for the reference hit",
                                 count_between(VALID, reference, $realtime)));
        end else begin
            served = first_after(VALID, reference);
            foreach (valid_times[index])
                if (valid_times[index] == served
                    && (valid_codes[index] < reference_code - CODE_TOLERANCE
                        || valid_codes[index] > reference_code + CODE_TOLERANCE))
                    fail(name, $sformatf("reference code %0d, expected %0d", valid_codes[index],
                                         reference_code));
        end
        check_hold(name, strobe, $realtime);
        cases++;
    endtask

    // Disc held high by a threshold under the baseline, a request, then disable
    task automatic held_disc_case(input int number, input real offset);
        string name;
        real   deciding;
        real   lowered;
        real   start;
        real   fall;
        real   rise;
        real   armed;
        real   threshold;
        real   strobe;
        name = $sformatf("held_disc%0d_%0.1fns", number, offset);
        forget();
        threshold = dut.vthr_v;
        periodic_reference(name, deciding);
        lowered = deciding + offset;
        wait_until(lowered);
        dut.vthr_v = dut.csa.baseline_v - HELD_BELOW_V;

        // One conversion of the baseline, then resets every three cycles and no strobe
        wait_until(lowered + 16 * PERIOD);
        start = $realtime;
        request();
        wait_until(start + OBSERVE_CYCLES * PERIOD);
        if (count_between(VALID, lowered, start) > 1)
            fail(name, $sformatf("%0d strobes when the disc rose",
                                 count_between(VALID, lowered, start)));
        if (count_between(VALID, start, $realtime) != 0)
            fail(name, "strobe with the disc held high");
        if (count_between(WIDE, start, $realtime) < OBSERVE_CYCLES / 3 - 1)
            fail(name, $sformatf("%0d resets with the disc held high",
                                 count_between(WIDE, start, $realtime)));
        if (hit !== 1'b1 || count_between(HIT, start, $realtime) != 0)
            fail(name, "hit does not stay high");

        // Disabled, it keeps its periodic resets only
        fall = $realtime;
        enable = 1'b0;
        wait_until(fall + (2 * PERIODIC_CYCLES + 4) * PERIOD);
        if (hit !== 1'b0) fail(name, "hit high while disabled");
        check_periodic(name, fall + 4 * PERIOD, $realtime, 2);
        if (count_between(VALID, fall, $realtime) != 0) fail(name, "strobe while disabled");

        // Restore the threshold, serve the held request once and convert a reference hit
        dut.vthr_v = threshold;
        rise = $realtime;
        enable = 1'b1;
        wait_until(rise + (ARM_CYCLES + OBSERVE_CYCLES) * PERIOD);
        check_arming(name, rise, armed);
        if (armed >= 0.0) check_pedestal(name, fall, armed, $realtime);
        strobe = $realtime;
        inject(ELECTRONS);
        #(OBSERVE_CYCLES * PERIOD);
        check_conversion(name, strobe, $realtime, first_after(HIT, strobe), 1'b1, reference_code);
        cases++;
    endtask

    // Reference pedestal and charge, away from any reset
    task automatic references;
        real deciding;
        real start;
        periodic_reference("reference", deciding);
        start = deciding + 10 * PERIOD + GRID;
        wait_until(start);
        request();
        #(OBSERVE_CYCLES * PERIOD);
        if (count_between(VALID, start, $realtime) != 1) begin
            fail("reference", "no pedestal");
        end else begin
            pedestal_code = valid_codes[valid_codes.size() - 1];
        end
        start = $realtime;
        inject(ELECTRONS);
        #(OBSERVE_CYCLES * PERIOD);
        if (count_between(VALID, start, $realtime) != 1) begin
            fail("reference", "no conversion");
        end else begin
            reference_code = valid_codes[valid_codes.size() - 1];
        end
        $display("reference: pedestal %0d, %0.0f e- %0d", pedestal_code, ELECTRONS,
                 reference_code);
        if (reference_code - pedestal_code < EXPECTED_LSB * (1.0 - GAIN_TOLERANCE)
            || reference_code - pedestal_code > EXPECTED_LSB * (1.0 + GAIN_TOLERANCE))
            fail("reference", $sformatf("%0d LSB above the pedestal",
                                        reference_code - pedestal_code));
    endtask

    initial begin
        int number;
        void'($value$plusargs("group=%d", only_group));
        pedestal_code = -100;
        reference_code = -100;

        // Start and arm
        #(2 * PERIOD + GRID);
        rst_n = 1'b1;
        arm("start");
        references();

        if (only_group < 0 || only_group == 0) begin
            $display("hits across the periodic reset window");
            number = 0;
            for (int step = 0; step < PERIODIC_CYCLES * PERIOD / STEP; step++) begin
                hit_case(number++, step * STEP + GRID);
                if (step % 160 == 159)
                    $display("  %0d cases, %0d failures, %0d conversions due", cases, failures,
                             due);
            end
            window_dropped = dropped;
        end

        if (only_group < 0 || only_group == 1) begin
            $display("external requests across the periodic reset window");
            number = 0;
            for (int step = 0; step < PERIODIC_CYCLES * PERIOD / STEP; step++) begin
                request_case(number++, step * STEP + GRID);
                if (step % 160 == 159)
                    $display("  %0d cases, %0d failures, %0d conversions due", cases, failures,
                             due);
            end
        end

        if (only_group < 0 || only_group == 2) begin
            // Enable rising near a periodic reset, and where its own reset meets the next one
            $display("enable rising near a periodic reset");
            for (int step = 0; step < 6 * PERIOD / STEP; step++)
                enable_rise_case(step, (PERIODIC_CYCLES - 3) * PERIOD + step * STEP + GRID);
            for (int step = 0; step < 4 * PERIOD / STEP; step++)
                enable_rise_case(step, (PERIODIC_CYCLES - 20) * PERIOD + step * STEP + GRID);
            arm("enable rise");
            $display("  %0d cases, %0d failures", cases, failures);

            $display("charge from enable to after arm");
            for (int step = 0; step < 24 * PERIOD / STEP; step++)
                arm_case(step, step * STEP);
            arm("before arm");
            $display("  %0d cases, %0d failures", cases, failures);
        end

        if (only_group < 0 || only_group == 3) begin
            $display("enable falling across a conversion");
            for (int step = 0; step < 16 * PERIOD / STEP; step++)
                enable_fall_case(step, step * STEP - 2 * PERIOD);
            $display("  %0d cases, %0d failures", cases, failures);

            $display("reset across a conversion");
            for (int step = 0; step < 14 * PERIOD / STEP; step++)
                reset_case(step, step * STEP);
            $display("  %0d cases, %0d failures", cases, failures);
        end

        if (only_group < 0 || only_group == 4) begin
            $display("second hit across a conversion");
            for (int step = 0; step < 16 * PERIOD / STEP; step++)
                second_hit_case(step, step * STEP + STEP);
            $display("  %0d cases, %0d failures", cases, failures);

            $display("request across a conversion");
            for (int step = 0; step < 14 * PERIOD / STEP; step++)
                busy_request_case(step, step * STEP + GRID);
            $display("  %0d cases, %0d failures", cases, failures);
        end

        if (only_group < 0 || only_group == 5) begin
            $display("request across the repeated reset after a hit above half scale");
            for (int step = 0; step < 6 * PERIOD / STEP; step++)
                overload_case(step, step * STEP + GRID);
            $display("  %0d cases, %0d failures", cases, failures);
        end

        if (only_group < 0 || only_group == 6) begin
            $display("requests while disabled and while settling");
            for (int step = 0; step < PERIODIC_CYCLES * PERIOD / (10 * STEP); step++)
                disabled_request_case(step, step * 10 * STEP + GRID);
            for (int step = 0; step < 26 * PERIOD / (2 * STEP); step++)
                settling_request_case(step, step * 2 * STEP - PERIOD);
            arm("settling request");
            $display("  %0d cases, %0d failures", cases, failures);
        end

        if (only_group < 0 || only_group == 7) begin
            $display("reference hits after lost hits");
            number = 0;
            foreach (lost_charges[charge])
                for (int step = 0; step < 7 * PERIOD / STEP; step++)
                    lost_hit_case(number++, lost_charges[charge], step * STEP / 2 + GRID);
            for (int step = 0; step < PERIODIC_CYCLES / 2; step++)
                lost_hit_case(number++, SUBTHRESHOLD_ELECTRONS, step * 2 * PERIOD + 7 * STEP + GRID);
            $display("  %0d cases, %0d failures", cases, failures);

            $display("disc held high, then disabled");
            for (int step = 0; step < 4 * PERIOD / (5 * STEP); step++)
                held_disc_case(step, step * 5 * STEP + GRID);
            $display("  %0d cases, %0d failures", cases, failures);
        end

        $display("logic bench: %0d cases, %0d failures, ", cases, failures,
                 "%0d conversions due, %0d none due, ", due, dropped,
                 "%0d disc edges on a clock edge, %0.0f ns dead in the window", races,
                 window_dropped * STEP);
        $finish;
    end

endmodule
