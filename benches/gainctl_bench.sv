`timescale 1ns / 1fs

module gainctl_bench;

    localparam int OVERLAP = 2;
    localparam int SETTLE = 16;
    localparam int SEED = 4096;
    localparam int RANDOM_EVENTS = 4000;
    localparam int CYCLE_LIMIT = 200000;
    localparam int PRINT_LIMIT = 20;

    // 4.096 MHz conversion clock; the high phase is 1 fs short of half so that the period is exact
    localparam real PERIOD = 244.140625;
    localparam real HIGH = 122.070312;
    localparam real CHECK = 0.25 * PERIOD;

    logic clock = 1'b0;
    logic reset_n = 1'b1;
    logic gain = 1'b0;
    logic sel2, sel8, ready;
    logic expect_sel2, expect_sel8, expect_ready;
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
        .sel8(sel8),
        .ready(ready)
    );

    gainctl_model #(.OVERLAP(OVERLAP), .SETTLE(SETTLE)) model (
        .clock(clock),
        .reset_n(reset_n),
        .gain(gain),
        .sel2(expect_sel2),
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
            $display("%t: %s (sel2 %b sel8 %b ready %b, model %b %b %b)", $realtime, what,
                sel2, sel8, ready, expect_sel2, expect_sel8, expect_ready);
    endtask

    // checks every clock
    int both_run = 0;
    int single_run = 0;
    int overlaps_seen = 0;
    logic single_was_sel8 = 1'b0;
    logic before_overlap_known = 1'b0;
    logic was_overlapping = 1'b0;
    logic was_settling_after_change = 1'b0;
    logic reset_seen = 1'b0;

    always @(negedge reset_n) reset_seen = 1'b1;

    always @(posedge clock) begin
        #(CHECK);

        if ({sel2, sel8, ready} !== {expect_sel2, expect_sel8, expect_ready})
            fail("outputs differ from the model");
        if (!reset_n && {sel2, sel8, ready} !== 3'b100)
            fail("outputs not at gain 2 during reset");
        if (sel2 !== 1'b1 && sel8 !== 1'b1)
            fail("both selects low");

        if (sel2 === 1'b1 && sel8 === 1'b1) begin
            if (both_run == 0) overlaps_seen++;
            both_run++;
            if (both_run > OVERLAP) fail("both selects high longer than the overlap");
            if (ready !== 1'b0) fail("ready during the overlap");
        end else begin
            // an overlap ends on the select that was low before it
            if (both_run > 0 && before_overlap_known && !reset_seen && sel8 === single_was_sel8)
                fail("overlap ended on the old select");
            both_run = 0;
        end

        if (ready === 1'b1 && single_run < SETTLE)
            fail("ready before the settle count");

        // a reset pulse may fall between two checks
        if (!reset_n || reset_seen) begin
            single_run = 0;
            before_overlap_known = 1'b0;
        end else if (sel2 !== sel8) begin
            if (single_run > 0 && sel8 === single_was_sel8) single_run++;
            else single_run = 1;
            single_was_sel8 = sel8;
            before_overlap_known = 1'b1;
        end else begin
            single_run = 0;
        end

        reset_seen = 1'b0;
        was_overlapping = overlapping;
        was_settling_after_change = settling && model.after_change;
    end

    // reset asserts without a clock
    always @(negedge reset_n) begin
        #1;
        if ({sel2, sel8, ready} !== 3'b100) fail("reset did not act at once");
    end

    // coverage of the bench's own cases
    int pin_changes_in_reset = 0;
    int resets_in_overlap = 0;
    int resets_in_settle = 0;
    int same_level_writes = 0;
    int glitches = 0;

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
                0: if (sel2 && sel8) break;
                1: if (sel2 != sel8) break;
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

    task automatic start_at(input logic level);
        if (gain !== level || !ready) begin
            after_edges(1, 0.5);
            gain = level;
            wait_ready();
            repeat (4) @(posedge clock);
        end
    endtask

    // pin pulse from the present level: starts a fraction after a clock edge, ends a fraction
    // after the clock edge that is edges later
    task automatic pulse(input int edges, input real start_fraction, input real end_fraction);
        after_edges(1, start_fraction);
        gain = !gain;
        if (edges == 0) #((end_fraction - start_fraction) * PERIOD);
        else after_edges(edges, end_fraction);
        gain = !gain;
    endtask

    // timing figures
    int release_to_ready;
    int change_to_overlap [0:1];
    int overlap_length [0:1];
    int old_low_to_ready [0:1];

    task automatic measure_change(input logic level);
        int to_overlap, overlap, to_ready;
        after_edges(1, 0.5);
        gain = level;
        edges_until(0, to_overlap);
        edges_until(1, overlap);
        edges_until(2, to_ready);
        change_to_overlap[level] = to_overlap;
        overlap_length[level] = overlap;
        old_low_to_ready[level] = to_ready;
    endtask

    // pulse widths in sixteenths of a period, each at sixteen offsets against the clock edge
    localparam int SIXTEENTHS = 40;
    int taken [1:SIXTEENTHS];

    task automatic sweep_pulses(input logic level);
        int width, offset, overlaps_before;
        for (width = 1; width <= SIXTEENTHS; width++) begin
            for (offset = 0; offset < 16; offset++) begin
                start_at(level);
                overlaps_before = overlaps_seen;
                pulse((offset + width) / 16, (offset + 0.5) / 16.0, ((offset + width) % 16 + 0.5) / 16.0);
                repeat (40) @(posedge clock);
                wait_ready();
                if (overlaps_seen != overlaps_before) taken[width]++;
            end
        end
    endtask

    // a second pin change at edges after the first, through the overlap and the settle count
    task automatic double_changes(input logic level);
        int edges, phase;
        real fractions [0:2] = '{0.1, 0.5, 0.9};
        for (edges = 1; edges <= 24; edges++) begin
            for (phase = 0; phase < 3; phase++) begin
                start_at(!level);
                after_edges(1, 0.5);
                gain = level;
                after_edges(edges, fractions[phase]);
                gain = !level;
                wait_ready();
                wait_ready();
            end
        end
    endtask

    // reset at edges after a pin change, through the overlap and the settle count
    task automatic resets_in_change(input logic level);
        int edges, length;
        for (edges = 1; edges <= 26; edges++) begin
            for (length = 1; length <= 3; length++) begin
                start_at(!level);
                after_edges(1, 0.5);
                gain = level;
                after_edges(edges, 0.3);
                reset_pulse(length, 0.2 * length);
                wait_ready();
                wait_ready();
            end
        end
    endtask

    // pin moves while reset is held, released at several offsets
    task automatic changes_in_reset();
        int k;
        real offsets [0:4] = '{0.01, 0.25, 0.5, 0.75, 0.99};
        for (k = 0; k < 5; k++) begin
            start_at(1'b1);
            after_edges(1, 0.4);
            reset_n = 1'b0;
            after_edges(2, 0.6);
            gain = 1'b0;
            after_edges(2, 0.3);
            gain = 1'b1;
            after_edges(k + 1, offsets[k]);
            reset_n = 1'b1;
            wait_ready();

            start_at(1'b0);
            after_edges(1, 0.4);
            reset_n = 1'b0;
            after_edges(3, 0.5);
            gain = 1'b1;
            after_edges(1, offsets[k]);
            reset_n = 1'b1;
            wait_ready();
            wait_ready();
        end
    endtask

    // the pin driven again to the level it holds, when ready and during the settle count
    task automatic same_level(input logic level);
        int k;
        start_at(level);
        for (k = 0; k < 8; k++) begin
            after_edges(1, (k + 0.5) / 8.0);
            gain = level;
            same_level_writes++;
        end
        start_at(!level);
        after_edges(1, 0.5);
        gain = level;
        for (k = 0; k < 20; k++) begin
            after_edges(1, (k % 8 + 0.5) / 8.0);
            gain = level;
            same_level_writes++;
        end
        wait_ready();
    endtask

    // pulses shorter than a period, between edges and across one at several points
    task automatic glitches_at(input logic level);
        int w, p;
        real widths [0:6] = '{0.02, 0.1, 0.25, 0.5, 0.75, 0.9, 0.98};
        real points [0:4] = '{0.02, 0.25, 0.5, 0.75, 0.98};
        for (w = 0; w < 7; w++) begin
            start_at(level);
            pulse(0, (1.0 - widths[w]) / 2, (1.0 + widths[w]) / 2);
            glitches++;
            repeat (30) @(posedge clock);
            for (p = 0; p < 5; p++) begin
                pulse(1, 1.0 - points[p] * widths[w], (1.0 - points[p]) * widths[w]);
                glitches++;
                repeat (30) @(posedge clock);
            end
        end
    endtask

    task automatic random_events();
        int k, choice;
        real first, second;
        for (k = 0; k < RANDOM_EVENTS; k++) begin
            after_edges(random_int(1, 24), random_fraction());
            choice = random_int(0, 99);
            if (choice < 50) begin
                gain = !gain;
            end else if (choice < 70) begin
                first = random_fraction();
                second = random_fraction();
                if (first < second) pulse(0, first, second);
                else pulse(1, first, second);
            end else if (choice < 85) begin
                pulse(random_int(1, 3), random_fraction(), random_fraction());
            end else if (choice < 95) begin
                reset_pulse(random_int(1, 4), random_fraction());
            end else begin
                gain = gain;
                same_level_writes++;
            end
        end
        wait_ready();
    endtask

    task automatic report_coverage(input string what, input int count);
        $display("  %-36s %0d", what, count);
        if (count == 0) begin
            failures++;
            $display("  not covered: %s", what);
        end
    endtask

    function automatic real periods(input int sixteenths);
        return sixteenths / 16.0;
    endfunction

    initial begin
        int width, always_rejected, always_taken, shortest_taken, longest_rejected;

        $timeformat(-9, 3, " ns", 14);

        // reset, then one change each way
        #1 reset_n = 1'b0;
        after_edges(3, 0.5);
        reset_n = 1'b1;
        edges_until(2, release_to_ready);
        repeat (4) @(posedge clock);
        measure_change(1'b1);
        repeat (4) @(posedge clock);
        measure_change(1'b0);

        same_level(1'b0);
        same_level(1'b1);
        double_changes(1'b1);
        double_changes(1'b0);
        changes_in_reset();
        resets_in_change(1'b1);
        resets_in_change(1'b0);
        glitches_at(1'b0);
        glitches_at(1'b1);

        for (width = 1; width <= SIXTEENTHS; width++) taken[width] = 0;
        sweep_pulses(1'b0);
        sweep_pulses(1'b1);

        random_events();

        $display("coverage");
        report_coverage("changes from gain 2 to 8", model.changes_up);
        report_coverage("changes from gain 8 to 2", model.changes_down);
        report_coverage("writes of the present level", same_level_writes);
        report_coverage("requests during the overlap", model.requests_in_overlap);
        report_coverage("requests during the settle count", model.requests_in_settle);
        report_coverage("changes restarted in the settle count", model.restarts);
        report_coverage("pin changes during reset", pin_changes_in_reset);
        report_coverage("resets during the overlap", resets_in_overlap);
        report_coverage("resets during the settle count", resets_in_settle);
        report_coverage("pulses shorter than a period", glitches);

        always_rejected = 0;
        while (always_rejected < SIXTEENTHS && taken[always_rejected + 1] == 0) always_rejected++;
        always_taken = SIXTEENTHS;
        while (always_taken > 1 && taken[always_taken - 1] == 32) always_taken--;
        shortest_taken = always_rejected + 1;
        longest_rejected = always_taken - 1;

        $display("timing in clock edges of %.6f ns", PERIOD);
        $display("  %-44s %0d", "reset release to ready", release_to_ready);
        $display("  %-44s %0d, %0d", "pin change to both selects high (up, down)",
            change_to_overlap[1], change_to_overlap[0]);
        $display("  %-44s %0d, %0d", "both selects high (up, down)", overlap_length[1], overlap_length[0]);
        $display("  %-44s %0d, %0d", "old select low to ready (up, down)",
            old_low_to_ready[1], old_low_to_ready[0]);
        $display("pin pulses at 16 offsets, both polarities");
        $display("  %-44s %.4f periods (%.3f ns)", "rejected at every offset up to",
            periods(always_rejected), periods(always_rejected) * PERIOD);
        $display("  %-44s %.4f periods (%.3f ns)", "shortest taken", periods(shortest_taken),
            periods(shortest_taken) * PERIOD);
        $display("  %-44s %.4f periods (%.3f ns)", "longest rejected", periods(longest_rejected),
            periods(longest_rejected) * PERIOD);
        $display("  %-44s %.4f periods (%.3f ns)", "taken at every offset from",
            periods(always_taken), periods(always_taken) * PERIOD);
        $display("  %0d cycles", cycles);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
