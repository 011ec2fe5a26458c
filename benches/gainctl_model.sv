`timescale 1ns / 1fs

module gainctl_model #(
    parameter int OVERLAP = 2,
    parameter int SETTLE = 16
) (
    input  logic clock,
    input  logic reset_n,
    input  logic gain,
    output logic sel2,
    output logic sel8,
    output logic ready,
    output logic overlapping,
    output logic settling
);

    // a level sampled on two successive edges is taken, and the state machine acts on it
    // this many edges after the second sample
    localparam int TAKE_DELAY = 3;

    // the state machine makes its first decision on the third edge after release
    localparam int FIRST_EDGE = 3;

    int edges;
    logic samples [0:7];
    logic request;
    logic present;
    int change_edge;
    int ready_edge;
    logic after_change;

    // request changes seen in each phase, for the bench's coverage
    int requests_in_overlap;
    int requests_in_settle;
    int changes_up;
    int changes_down;
    int restarts;

    function automatic logic sampled(input int edge_number);
        if (edge_number < 1) return 1'b0;
        return samples[edge_number % 8];
    endfunction

    initial begin
        requests_in_overlap = 0;
        requests_in_settle = 0;
        changes_up = 0;
        changes_down = 0;
        restarts = 0;
    end

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            edges = 0;
            request = 1'b0;
            present = 1'b0;
            change_edge = -1;
            ready_edge = FIRST_EDGE - 1 + SETTLE;
            after_change = 1'b0;
            sel2 = 1'b1;
            sel8 = 1'b0;
            ready = 1'b0;
        end else begin
            edges = edges + 1;

            // request as the state machine sees it on this edge
            if (sampled(edges - TAKE_DELAY - 1) == sampled(edges - TAKE_DELAY)) begin
                if (request != sampled(edges - TAKE_DELAY)) begin
                    if (change_edge >= 0) requests_in_overlap = requests_in_overlap + 1;
                    else if (edges <= ready_edge) requests_in_settle = requests_in_settle + 1;
                end
                request = sampled(edges - TAKE_DELAY);
            end
            samples[edges % 8] = gain;

            if (edges >= FIRST_EDGE) begin
                if (change_edge >= 0) begin
                    if (edges == change_edge + OVERLAP) begin
                        sel2 = !present;
                        sel8 = present;
                        change_edge = -1;
                        ready_edge = edges + SETTLE;
                        after_change = 1'b1;
                    end
                end else if (request != present) begin
                    if (!ready && after_change) restarts = restarts + 1;
                    if (request) changes_up = changes_up + 1;
                    else changes_down = changes_down + 1;
                    present = request;
                    change_edge = edges;
                    sel2 = 1'b1;
                    sel8 = 1'b1;
                    ready = 1'b0;
                end else if (edges == ready_edge) begin
                    ready = 1'b1;
                end
            end
        end
    end

    assign overlapping = sel2 && sel8;
    assign settling = !overlapping && !ready;

endmodule
