`timescale 1ns / 1fs

module gainctl_reset;

    localparam int SEED = 1024;
    localparam int RANDOM_EVENTS = 600;
    localparam int CYCLE_LIMIT = 20000;
    localparam int PRINT_LIMIT = 20;

    localparam real PERIOD = 244.140625;
    localparam real HIGH = 122.070312;

    logic clock = 1'b0;
    logic reset_n = 1'b1;
    logic [1:0] gain = 2'bxx;
    logic sel2, sel4, sel8, ready;

    int unknowns = 0;
    int samples = 0;
    int cycles = 0;
    int seed = SEED;
    logic counting = 1'b0;

    sahla_gainctl dut (
        .clock(clock),
        .reset_n(reset_n),
        .gain(gain),
        .sel2(sel2),
        .sel4(sel4),
        .sel8(sel8),
        .ready(ready)
    );

    always begin
        #(PERIOD - HIGH) clock = 1'b1;
        #(HIGH) clock = 1'b0;
    end

    always @(posedge clock) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) $fatal(1, "no end after %0d cycles", CYCLE_LIMIT);
    end

    // counted from the first clock edge after the first reset, on both clock edges
    always @(negedge reset_n) counting <= 1'b1;

    always @(posedge clock or negedge clock) begin
        if (counting) begin
            samples++;
            check("sel2", sel2);
            check("sel4", sel4);
            check("sel8", sel8);
            check("ready", ready);
        end
    end

    task automatic check(input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("%t: %s is %b (gain %b, reset_n %b)", $realtime, name, value, gain, reset_n);
        end
    endtask

    // a fraction of 0 moves the signal in the time step of the clock edge
    task automatic after_edges(input int count, input real fraction);
        repeat (count) @(posedge clock);
        if (fraction > 0) #(fraction * PERIOD);
    endtask

    function automatic int random_int(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic logic random_level();
        case (random_int(0, 3))
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [1:0] random_code();
        logic [1:0] code;
        code[0] = random_level();
        code[1] = random_level();
        return code;
    endfunction

    initial begin
        int r, v, k;
        static real asserts [0:5] = '{0.1, 0.6, 0.0, 0.35, 0.9, 0.5};
        static real releases [0:5] = '{0.01, 0.25, 0.5, 0.75, 0.99, 0.0};
        // both bits unknown, or one of them
        static logic [1:0] levels [0:3] = '{2'bxx, 2'bzz, 2'b1x, 2'bz0};
        logic [1:0] code;

        $timeformat(-9, 3, " ns", 14);
        after_edges(3, 0.5);

        // reset asserted and released at several instants with the pin unknown
        for (r = 0; r < 6; r++) begin
            for (v = 0; v < 4; v++) begin
                code = 2'(1 + (r + v) % 2);
                after_edges(2, asserts[r]);
                reset_n = 1'b0;
                gain = levels[v];
                after_edges(3, releases[r]);
                reset_n = 1'b1;
                after_edges(30, 0.5);

                // a change, with the pin unknown during its overlap and its settle count
                gain = code;
                after_edges(5, 0.3);
                gain = levels[v];
                after_edges(8, 0.7);
                gain = levels[3 - v];
                after_edges(30, 0.4);
                gain = 2'd0;
                after_edges(30, 0.4);

                // reset during a change, released with the pin unknown
                gain = code;
                after_edges(4 + r, releases[5 - r]);
                reset_n = 1'b0;
                gain = levels[v];
                after_edges(2, releases[r]);
                reset_n = 1'b1;
                after_edges(30, 0.5);
                gain = 2'd0;
                after_edges(30, 0.5);
            end
        end

        // random pin levels and resets
        for (k = 0; k < RANDOM_EVENTS; k++) begin
            after_edges(random_int(1, 24), random_int(0, 999) / 1000.0);
            if (random_int(0, 9) < 8) begin
                gain = random_code();
            end else begin
                reset_n = 1'b0;
                gain = random_code();
                after_edges(random_int(1, 4), random_int(0, 999) / 1000.0);
                reset_n = 1'b1;
            end
        end
        after_edges(30, 0.5);

        $display("%0d output bits sampled over %0d cycles", 4 * samples, cycles);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
