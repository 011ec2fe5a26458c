`timescale 1ns / 1fs

module gainctl_model #(
    parameter int OVERLAP = 2,
    parameter int SETTLE = 16
) (
    input  logic clock,
    input  logic reset_n,
    input  logic [1:0] gain,
    output logic sel2,
    output logic sel4,
    output logic sel8,
    output logic ready,
    output logic overlapping,
    output logic settling
);

    // a code sampled on two successive edges is taken, and the state machine acts on it
    // this many edges after the second sample
    localparam int TAKE_DELAY = 3;

    // the state machine makes its first decision on the third edge after release
    localparam int FIRST_EDGE = 3;

    localparam logic [1:0] HOLD = 2'd3;

    int edges;
    logic [1:0] samples [0:7];
    logic [1:0] request;
    logic [1:0] present;
    logic [2:0] selects;
    int change_edge;
    int ready_edge;
    logic after_change;

    // events seen in each phase, for the bench's coverage; changes are indexed by 3 x from + to
    int changes [0:8];
    int holds [0:2];
    int requests_in_overlap;
    int requests_in_settle;
    int holds_in_overlap;
    int holds_in_settle;
    int restarts;

    function automatic logic [1:0] sampled(input int edge_number);
        if (edge_number < 1) return 2'b00;
        return samples[edge_number % 8];
    endfunction

    function automatic logic [2:0] tap(input logic [1:0] code);
        case (code)
            2'd0: return 3'b001;
            2'd1: return 3'b010;
            2'd2: return 3'b100;
            default: return 3'b000;
        endcase
    endfunction

    initial begin
        change_edge = -1;
        foreach (changes[k]) changes[k] = 0;
        foreach (holds[k]) holds[k] = 0;
        requests_in_overlap = 0;
        requests_in_settle = 0;
        holds_in_overlap = 0;
        holds_in_settle = 0;
        restarts = 0;
    end

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            edges = 0;
            request = 2'd0;
            present = 2'd0;
            change_edge = -1;
            ready_edge = FIRST_EDGE - 1 + SETTLE;
            after_change = 1'b0;
            selects = tap(2'd0);
            ready = 1'b0;
        end else begin
            edges = edges + 1;

            // request as the state machine sees it on this edge
            if (sampled(edges - TAKE_DELAY - 1) == sampled(edges - TAKE_DELAY)) begin
                if (request != sampled(edges - TAKE_DELAY)) begin
                    if (sampled(edges - TAKE_DELAY) == HOLD) holds[present] = holds[present] + 1;
                    if (change_edge >= 0) begin
                        requests_in_overlap = requests_in_overlap + 1;
                        if (sampled(edges - TAKE_DELAY) == HOLD) holds_in_overlap = holds_in_overlap + 1;
                    end else if (edges <= ready_edge) begin
                        requests_in_settle = requests_in_settle + 1;
                        if (sampled(edges - TAKE_DELAY) == HOLD) holds_in_settle = holds_in_settle + 1;
                    end
                end
                request = sampled(edges - TAKE_DELAY);
            end
            samples[edges % 8] = gain;

            if (edges >= FIRST_EDGE) begin
                if (change_edge >= 0) begin
                    if (edges == change_edge + OVERLAP) begin
                        selects = tap(present);
                        change_edge = -1;
                        ready_edge = edges + SETTLE;
                        after_change = 1'b1;
                    end
                end else if (request != present && request != HOLD) begin
                    if (!ready && after_change) restarts = restarts + 1;
                    changes[3 * present + request] = changes[3 * present + request] + 1;
                    selects = tap(present) | tap(request);
                    present = request;
                    change_edge = edges;
                    ready = 1'b0;
                end else if (edges == ready_edge) begin
                    ready = 1'b1;
                end
            end
        end
    end

    assign {sel8, sel4, sel2} = selects;
    assign overlapping = change_edge >= 0;
    assign settling = !overlapping && !ready;

endmodule
