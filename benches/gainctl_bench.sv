`timescale 1ns / 1fs

module gainctl_bench;

    localparam int OVERLAP = 2;
    localparam int SETTLE = 16;
    localparam int SEED = 4096;
    localparam int RANDOM_EVENTS = 4000;
    localparam int CYCLE_LIMIT = 1500000;
    localparam int PRINT_LIMIT = 20;

    // 4.096 MHz conversion clock; the high phase is 1 fs short of half so that the period is exact
    localparam real PERIOD = 244.140625;
    localparam real HIGH = 122.070312;
    localparam real CHECK = 0.25 * PERIOD;

    localparam logic [1:0] HOLD = 2'd3;

    logic clock = 1'b0;
    logic reset_n = 1'b1;
    logic [1:0] gain = 2'd0;
    logic sel2, sel4, sel8, ready;
    logic expect_sel2, expect_sel4, expect_sel8, expect_ready;
    logic overlapping, settling;

    int failures = 0;
    int cycles = 0;
    int seed = SEED;

    // the logic keeps its own defaults, so a changed count shows as a mismatch
    sahla_gainctl dut (
        .clock(clock),
        .reset_n(reset_n),
        .gain(gain),
        .sel2(sel2),
        .sel4(sel4),
        .sel8(sel8),
        .ready(ready)
    );

    gainctl_model #(.OVERLAP(OVERLAP), .SETTLE(SETTLE)) model (
        .clock(clock),
        .reset_n(reset_n),
        .gain(gain),
        .sel2(expect_sel2),
        .sel4(expect_sel4),
        .sel8(expect_sel8),
        .ready(expect_ready),
        .overlapping(overlapping),
        .settling(settling)
    );

    always begin
        #(PERIOD - HIGH) clock = 1'b1;
        #(HIGH) clock = 1'b0;
    end

    // the run is bounded by cycles, and a run that overruns prints no figure
    always @(posedge clock) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) $fatal(1, "no end after %0d cycles", CYCLE_LIMIT);
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("%t: %s (gain %0d, sel2 %b sel4 %b sel8 %b ready %b, model %b %b %b %b)",
                $realtime, what, gain, sel2, sel4, sel8, ready,
                expect_sel2, expect_sel4, expect_sel8, expect_ready);
    endtask

    // Icarus miscounts $countones of a concatenation
    function automatic int count_high(input logic [2:0] bits);
        return int'(bits[0] === 1'b1) + int'(bits[1] === 1'b1) + int'(bits[2] === 1'b1);
    endfunction

    function automatic int gain_value(input logic [1:0] code);
        return 2 << code;
    endfunction

    // checks every clock; selects are {sel8, sel4, sel2}
    logic [2:0] selects;
    logic [2:0] single = 3'b001;
    logic single_known = 1'b0;
    int high_count;
    int both_run = 0;
    int single_run = 0;
    int overlaps_seen = 0;
    logic was_overlapping = 1'b0;
    logic was_settling_after_change = 1'b0;
    logic reset_seen = 1'b0;

    always @(negedge reset_n) reset_seen = 1'b1;

    always @(posedge clock) begin
        #(CHECK);
        selects = {sel8, sel4, sel2};
        high_count = count_high(selects);

        if ({selects, ready} !== {expect_sel8, expect_sel4, expect_sel2, expect_ready})
            fail("outputs differ from the model");
        if (!reset_n && {selects, ready} !== 4'b0010)
            fail("outputs not at gain 2 during reset");
        if ((^{selects, ready}) === 1'bx) fail("unknown output");
        else if (high_count == 0) fail("every select low");
        else if (high_count == 3) fail("three selects high");

        if (ready === 1'b1 && single_run < SETTLE)
            fail("ready before the settle count");

        if (high_count == 2) begin
            if (both_run == 0) begin
                overlaps_seen++;
                if (single_run > 0 && !reset_seen && (selects & single) == 3'b000)
                    fail("overlap without the old select");
            end
            both_run++;
            if (both_run > OVERLAP) fail("two selects high longer than the overlap");
            if (ready !== 1'b0) fail("ready during the overlap");
        end

        // a reset pulse may fall between two checks
        if (!reset_n || reset_seen) begin
            single_run = 0;
            single_known = 1'b0;
        end else if (high_count == 1) begin
            if (single_known && both_run > 0 && selects == single)
                fail("overlap ended on the old select");
            if (single_run > 0 && selects != single)
                fail("select changed without an overlap");
            if (single_run > 0 && selects == single) single_run++;
            else single_run = 1;
            single = selects;
            single_known = 1'b1;
        end else begin
            single_run = 0;
        end
        if (high_count != 2) both_run = 0;

        reset_seen = 1'b0;
        was_overlapping = overlapping;
        was_settling_after_change = settling && model.after_change;
    end

    // reset asserts without a clock
    always @(negedge reset_n) begin
        #1;
        if ({sel8, sel4, sel2, ready} !== 4'b0010) fail("reset did not act at once");
    end

    // coverage of the bench's own cases
    int pin_changes_in_reset = 0;
    int resets_in_overlap = 0;
    int resets_in_settle = 0;
    int present_writes = 0;
    int hold_writes = 0;
    int glitches [1:3] = '{0, 0, 0};
    int staggered_changes [0:1] = '{0, 0};

    always @(gain) if (!reset_n && cycles > 0) pin_changes_in_reset++;

    always @(negedge reset_n) begin
        if (was_overlapping) resets_in_overlap++;
        if (was_settling_after_change) resets_in_settle++;
    end

    // stimulus timing: every pin and reset edge falls a fraction of a period after a clock edge,
    // never on one, so that the pin is never sampled in the same time step as it moves
    task automatic after_edges(input int count, input real fraction);
        repeat (count) @(posedge clock);
        #(fraction * PERIOD);
    endtask

    function automatic int random_int(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic real random_fraction();
        return random_int(1, 999) / 1000.0;
    endfunction

    task automatic edges_until(input int what, output int count);
        count = 0;
        while (count < 100) begin
            @(posedge clock);
            #(CHECK);
            count++;
            case (what)
                0: if (count_high({sel8, sel4, sel2}) == 2) break;
                1: if (count_high({sel8, sel4, sel2}) == 1) break;
                default: if (ready) break;
            endcase
        end
    endtask

    // a pin change acts within six edges, so ready is final once it is seen after them
    task automatic wait_ready();
        int count;
        repeat (6) @(posedge clock);
        edges_until(2, count);
    endtask

    task automatic reset_pulse(input int edges, input real release_fraction);
        reset_n = 1'b0;
        after_edges(edges, release_fraction);
        reset_n = 1'b1;
    endtask

    task automatic start_at(input logic [1:0] code);
        if (gain !== code || !ready) begin
            after_edges(1, 0.5);
            gain = code;
            wait_ready();
            repeat (4) @(posedge clock);
        end
    endtask

    // the pin at code 3 with the given gain standing
    task automatic start_held(input logic [1:0] standing);
        if (gain !== HOLD || model.present !== standing || !ready) begin
            start_at(standing);
            after_edges(1, 0.5);
            gain = HOLD;
            repeat (8) @(posedge clock);
        end
    endtask

    // pin pulse from the present code on the bits of mask: starts a fraction after a clock edge,
    // ends a fraction after the clock edge that is edges later
    task automatic pulse(input logic [1:0] mask, input int edges, input real start_fraction,
        input real end_fraction);
        after_edges(1, start_fraction);
        gain = gain ^ mask;
        if (edges == 0) #((end_fraction - start_fraction) * PERIOD);
        else after_edges(edges, end_fraction);
        gain = gain ^ mask;
    endtask

    // timing figures, indexed by 3 x from + to
    int release_to_ready;
    int to_overlap_least [0:8];
    int to_overlap_most [0:8];
    int overlap_least [0:8];
    int overlap_most [0:8];
    int to_ready_least [0:8];
    int to_ready_most [0:8];
    real to_overlap_shortest = 100.0;
    real to_overlap_longest = 0.0;

    initial begin
        foreach (to_overlap_least[k]) begin
            to_overlap_least[k] = 1000;
            to_overlap_most[k] = 0;
            overlap_least[k] = 1000;
            overlap_most[k] = 0;
            to_ready_least[k] = 1000;
            to_ready_most[k] = 0;
        end
    end

    // the pin moved from each gain, or from code 3 with each gain standing, to every code at
    // 16 phases against the clock
    task automatic transitions(input logic held);
        int from, code, phase, index, to_overlap, overlap, to_ready, overlaps_before;
        real changed, periods;
        for (from = 0; from < 3; from++) begin
            for (code = 0; code < 4; code++) begin
                for (phase = 0; phase < 16; phase++) begin
                    if (held) start_held(2'(from));
                    else start_at(2'(from));
                    if (code == HOLD) hold_writes++;
                    else if (code == from) present_writes++;
                    overlaps_before = overlaps_seen;
                    after_edges(1, (phase + 0.5) / 16.0);
                    gain = 2'(code);
                    changed = $realtime;
                    if (code == from || code == HOLD) begin
                        repeat (30) @(posedge clock);
                        if (overlaps_seen != overlaps_before)
                            fail("a request of the present gain or of code 3 changed the gain");
                    end else begin
                        index = 3 * from + code;
                        edges_until(0, to_overlap);
                        periods = ($realtime - CHECK - changed) / PERIOD;
                        edges_until(1, overlap);
                        edges_until(2, to_ready);
                        if (to_overlap < to_overlap_least[index]) to_overlap_least[index] = to_overlap;
                        if (to_overlap > to_overlap_most[index]) to_overlap_most[index] = to_overlap;
                        if (overlap < overlap_least[index]) overlap_least[index] = overlap;
                        if (overlap > overlap_most[index]) overlap_most[index] = overlap;
                        if (to_ready < to_ready_least[index]) to_ready_least[index] = to_ready;
                        if (to_ready > to_ready_most[index]) to_ready_most[index] = to_ready;
                        if (periods < to_overlap_shortest) to_overlap_shortest = periods;
                        if (periods > to_overlap_longest) to_overlap_longest = periods;
                        repeat (4) @(posedge clock);
                        if (overlaps_seen != overlaps_before + 1)
                            fail("a change did not overlap exactly once");
                    end
                end
            end
        end
    endtask

    // pulse widths in sixteenths of a period, each at sixteen offsets against the clock edge;
    // a pulse to code 3 must never change the gain
    localparam int SIXTEENTHS = 40;
    int taken [1:3][1:SIXTEENTHS];
    int offered [1:3];

    task automatic sweep_pulses(input logic [1:0] code, input logic [1:0] mask);
        int width, offset, overlaps_before;
        if ((code ^ mask) != HOLD) offered[mask] += 16;
        for (width = 1; width <= SIXTEENTHS; width++) begin
            for (offset = 0; offset < 16; offset++) begin
                start_at(code);
                overlaps_before = overlaps_seen;
                pulse(mask, (offset + width) / 16, (offset + 0.5) / 16.0,
                    ((offset + width) % 16 + 0.5) / 16.0);
                repeat (40) @(posedge clock);
                wait_ready();
                if (overlaps_seen != overlaps_before) begin
                    if ((code ^ mask) == HOLD) fail("a pulse to code 3 changed the gain");
                    else taken[mask][width]++;
                end
            end
        end
    endtask

    // both bits changed one after the other, up to one clock period apart, in both orders;
    // the intermediate code must never change the gain
    task automatic staggered(input logic [1:0] standing, input logic [1:0] from,
        input logic [1:0] to);
        int first, spacing, phase, overlaps_before, expected;
        expected = (to == HOLD || to == standing) ? 0 : 1;
        for (first = 0; first < 2; first++) begin
            for (spacing = 1; spacing <= 16; spacing++) begin
                for (phase = 0; phase < 16; phase++) begin
                    if (from == HOLD) start_held(standing);
                    else start_at(from);
                    overlaps_before = overlaps_seen;
                    after_edges(1, (phase + 0.5) / 16.0);
                    gain[first] = to[first];
                    #(spacing / 16.0 * PERIOD);
                    gain[1 - first] = to[1 - first];
                    if (spacing == 16) staggered_changes[first]++;
                    repeat (40) @(posedge clock);
                    wait_ready();
                    if (overlaps_seen != overlaps_before + expected)
                        fail("an intermediate code changed the gain");
                end
            end
        end
    endtask

    // a second pin change at edges after the first, through the overlap and the settle count
    task automatic double_changes(input logic [1:0] from, input logic [1:0] to,
        input logic [1:0] next);
        int edges, phase;
        real fractions [0:2] = '{0.1, 0.5, 0.9};
        for (edges = 1; edges <= 24; edges++) begin
            for (phase = 0; phase < 3; phase++) begin
                start_at(from);
                after_edges(1, 0.5);
                gain = to;
                after_edges(edges, fractions[phase]);
                gain = next;
                wait_ready();
                wait_ready();
            end
        end
    endtask

    // reset at edges after a pin change, through the overlap and the settle count
    task automatic resets_in_change(input logic [1:0] from, input logic [1:0] to);
        int edges, length;
        for (edges = 1; edges <= 26; edges++) begin
            for (length = 1; length <= 3; length++) begin
                start_at(from);
                after_edges(1, 0.5);
                gain = to;
                after_edges(edges, 0.3);
                reset_pulse(length, 0.2 * length);
                wait_ready();
                wait_ready();
            end
        end
    endtask

    // pin moves while reset is held, released at several offsets
    task automatic changes_in_reset(input logic [1:0] from, input logic [1:0] to);
        int k;
        real offsets [0:4] = '{0.01, 0.25, 0.5, 0.75, 0.99};
        for (k = 0; k < 5; k++) begin
            start_at(from);
            after_edges(1, 0.4);
            reset_n = 1'b0;
            after_edges(2, 0.6);
            gain = to;
            after_edges(2, 0.3);
            gain = from;
            after_edges(k + 1, offsets[k]);
            reset_n = 1'b1;
            wait_ready();

            start_at(from);
            after_edges(1, 0.4);
            reset_n = 1'b0;
            after_edges(3, 0.5);
            gain = to;
            after_edges(1, offsets[k]);
            reset_n = 1'b1;
            wait_ready();
            wait_ready();
        end
    endtask

    // the pin driven again to the code it holds, when ready and during the settle count
    task automatic same_code(input logic [1:0] standing, input logic [1:0] code,
        input logic [1:0] other);
        int k;
        if (code == HOLD) start_held(standing);
        else start_at(code);
        for (k = 0; k < 8; k++) begin
            after_edges(1, (k + 0.5) / 8.0);
            gain = code;
            if (code == HOLD) hold_writes++;
            else present_writes++;
        end
        start_at(other);
        after_edges(1, 0.5);
        gain = code == HOLD ? standing : code;
        after_edges(6, 0.5);
        for (k = 0; k < 20; k++) begin
            after_edges(1, (k % 8 + 0.5) / 8.0);
            gain = code;
            if (code == HOLD) hold_writes++;
            else present_writes++;
        end
        wait_ready();
    endtask

    // pulses shorter than a period, between edges and across one at several points
    task automatic glitches_at(input logic [1:0] code, input logic [1:0] mask);
        int width, point;
        real widths [0:6] = '{0.02, 0.1, 0.25, 0.5, 0.75, 0.9, 0.98};
        real points [0:4] = '{0.02, 0.25, 0.5, 0.75, 0.98};
        for (width = 0; width < 7; width++) begin
            start_at(code);
            pulse(mask, 0, (1.0 - widths[width]) / 2, (1.0 + widths[width]) / 2);
            glitches[mask]++;
            repeat (30) @(posedge clock);
            for (point = 0; point < 5; point++) begin
                pulse(mask, 1, 1.0 - points[point] * widths[width],
                    (1.0 - points[point]) * widths[width]);
                glitches[mask]++;
                repeat (30) @(posedge clock);
            end
        end
    endtask

    task automatic random_events();
        int k, choice, first;
        real start, stop;
        for (k = 0; k < RANDOM_EVENTS; k++) begin
            after_edges(random_int(1, 24), random_fraction());
            choice = random_int(0, 99);
            if (choice < 35) begin
                gain = 2'(random_int(0, 3));
            end else if (choice < 50) begin
                gain = gain ^ 2'(random_int(1, 2));
            end else if (choice < 60) begin
                first = random_int(0, 1);
                gain[first] = !gain[first];
                #(random_int(1, 16) / 16.0 * PERIOD);
                gain[1 - first] = !gain[1 - first];
            end else if (choice < 72) begin
                start = random_fraction();
                stop = random_fraction();
                if (start < stop) pulse(2'(random_int(1, 3)), 0, start, stop);
                else pulse(2'(random_int(1, 3)), 1, start, stop);
            end else if (choice < 85) begin
                pulse(2'(random_int(1, 3)), random_int(1, 3), random_fraction(), random_fraction());
            end else if (choice < 95) begin
                reset_pulse(random_int(1, 4), random_fraction());
            end else begin
                gain = gain;
                if (gain == HOLD) hold_writes++;
                else if (gain == model.present) present_writes++;
            end
        end
        wait_ready();
    endtask

    task automatic report_coverage(input string what, input int count);
        $display("  %-44s %0d", what, count);
        if (count == 0) begin
            failures++;
            $display("  not covered: %s", what);
        end
    endtask

    function automatic real periods(input int sixteenths);
        return sixteenths / 16.0;
    endfunction

    function automatic string range(input int least, input int most);
        if (least == most) return $sformatf("%0d", least);
        return $sformatf("%0d to %0d", least, most);
    endfunction

    initial begin
        int from, to, next, mask, width, always_rejected, always_taken;
        static string names [1:3] = '{"bit 0", "bit 1", "both bits"};

        $timeformat(-9, 3, " ns", 14);

        #1 reset_n = 1'b0;
        after_edges(3, 0.5);
        reset_n = 1'b1;
        edges_until(2, release_to_ready);
        repeat (4) @(posedge clock);

        transitions(1'b0);
        transitions(1'b1);

        for (from = 0; from < 3; from++) begin
            same_code(2'(from), 2'(from), 2'((from + 1) % 3));
            same_code(2'(from), HOLD, 2'((from + 1) % 3));
        end

        for (from = 0; from < 3; from++) begin
            for (to = 0; to < 3; to++) begin
                if (to == from) continue;
                for (next = 0; next < 4; next++)
                    if (next != to) double_changes(2'(from), 2'(to), 2'(next));
                resets_in_change(2'(from), 2'(to));
            end
            for (to = 0; to < 4; to++)
                if (to != from) changes_in_reset(2'(from), 2'(to));
        end

        staggered(2'd0, 2'd0, HOLD);
        staggered(2'd1, 2'd1, 2'd2);
        staggered(2'd2, 2'd2, 2'd1);
        for (from = 0; from < 3; from++) staggered(2'(from), HOLD, 2'd0);

        for (from = 0; from < 3; from++)
            for (mask = 1; mask < 4; mask++) glitches_at(2'(from), 2'(mask));

        for (mask = 1; mask < 4; mask++) begin
            offered[mask] = 0;
            for (width = 1; width <= SIXTEENTHS; width++) taken[mask][width] = 0;
            for (from = 0; from < 3; from++) sweep_pulses(2'(from), 2'(mask));
        end

        random_events();

        $display("coverage");
        for (from = 0; from < 3; from++)
            for (to = 0; to < 3; to++)
                if (to != from)
                    report_coverage($sformatf("changes from gain %0d to %0d", gain_value(2'(from)),
                        gain_value(2'(to))), model.changes[3 * from + to]);
        report_coverage("writes of the present code", present_writes);
        report_coverage("writes of code 3 while it holds", hold_writes);
        for (from = 0; from < 3; from++)
            report_coverage($sformatf("code 3 taken at gain %0d", gain_value(2'(from))),
                model.holds[from]);
        report_coverage("requests during the overlap", model.requests_in_overlap);
        report_coverage("requests during the settle count", model.requests_in_settle);
        report_coverage("code 3 taken during the overlap", model.holds_in_overlap);
        report_coverage("code 3 taken during the settle count", model.holds_in_settle);
        report_coverage("changes restarted in the settle count", model.restarts);
        report_coverage("pin changes during reset", pin_changes_in_reset);
        report_coverage("resets during the overlap", resets_in_overlap);
        report_coverage("resets during the settle count", resets_in_settle);
        for (mask = 1; mask < 4; mask++)
            report_coverage($sformatf("pulses shorter than a period, %s", names[mask]),
                glitches[mask]);
        report_coverage("bits one period apart, bit 0 first", staggered_changes[0]);
        report_coverage("bits one period apart, bit 1 first", staggered_changes[1]);

        $display("timing in clock edges of %.6f ns, over 16 pin phases", PERIOD);
        $display("  %-44s %0d", "reset release to ready", release_to_ready);
        $display("  %-12s %-18s %-18s %-18s", "change", "pin to overlap", "overlap",
            "old select low to ready");
        for (from = 0; from < 3; from++) begin
            for (to = 0; to < 3; to++) begin
                if (to == from) continue;
                $display("  %-12s %-18s %-18s %-18s",
                    $sformatf("%0d to %0d", gain_value(2'(from)), gain_value(2'(to))),
                    range(to_overlap_least[3 * from + to], to_overlap_most[3 * from + to]),
                    range(overlap_least[3 * from + to], overlap_most[3 * from + to]),
                    range(to_ready_least[3 * from + to], to_ready_most[3 * from + to]));
            end
        end
        $display("  %-44s %.4f to %.4f periods", "pin change to both selects high",
            to_overlap_shortest, to_overlap_longest);

        $display("pin pulses at 16 offsets from each gain, pulses to code 3 left out");
        for (mask = 1; mask < 4; mask++) begin
            always_rejected = 0;
            while (always_rejected < SIXTEENTHS && taken[mask][always_rejected + 1] == 0)
                always_rejected++;
            always_taken = SIXTEENTHS;
            while (always_taken > 1 && taken[mask][always_taken - 1] == offered[mask])
                always_taken--;
            $display("  %-10s %-33s %.4f periods (%.3f ns)", names[mask],
                "rejected at every offset up to", periods(always_rejected),
                periods(always_rejected) * PERIOD);
            $display("  %-10s %-33s %.4f periods (%.3f ns)", names[mask],
                "taken at every offset from", periods(always_taken),
                periods(always_taken) * PERIOD);
        end
        $display("  %0d cycles", cycles);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
