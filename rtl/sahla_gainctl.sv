`timescale 1ns / 1ps

module sahla_gainctl #(
    parameter int OVERLAP = 2,
    parameter int SETTLE = 16
) (
    input  logic clock,
    input  logic reset_n,
    input  logic [1:0] gain,
    output logic sel2,
    output logic sel4,
    output logic sel8,
    output logic ready
);

    typedef enum logic [1:0] {SETTLING, OVERLAPPING, STEADY} phase_type;

    localparam int COUNT_WIDTH = $clog2(SETTLE + 1);

    // the string has three taps; code 3 asks for none and holds the gain that stands
    localparam logic [1:0] HOLD = 2'd3;

    logic [1:0] reset_sync;
    logic [2:0][1:0] gain_sync;
    logic [1:0] requested;
    logic [1:0] target;
    logic [2:0] selects;
    logic [COUNT_WIDTH-1:0] count;
    phase_type phase;

    // {sel8, sel4, sel2} for a code other than HOLD
    function automatic logic [2:0] tap(input logic [1:0] code);
        return 3'b001 << code;
    endfunction

    assign {sel8, sel4, sel2} = selects;

    // reset asserts at once and releases on a clock edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    // two stages against metastability, a third that takes both bits together once two
    // successive samples agree, so a pulse or an intermediate code of one clock is rejected
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            gain_sync <= '0;
            requested <= 2'b00;
        end else begin
            gain_sync <= {gain_sync[1:0], gain};
            if (gain_sync[2] == gain_sync[1]) requested <= gain_sync[2];
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= SETTLING;
            target <= 2'b00;
            count <= COUNT_WIDTH'(SETTLE - 1);
            selects <= tap(2'b00);
            ready <= 1'b0;
        end else if (!reset_sync[1]) begin
            phase <= SETTLING;
            count <= COUNT_WIDTH'(SETTLE - 1);
        end else begin
            case (phase)
                OVERLAPPING: begin
                    if (count == 0) begin
                        selects <= tap(target);
                        phase <= SETTLING;
                        count <= COUNT_WIDTH'(SETTLE - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: begin
                    if (requested != target && requested != HOLD) begin
                        // make before break: the new tap on, the old one released later
                        target <= requested;
                        selects <= selects | tap(requested);
                        ready <= 1'b0;
                        phase <= OVERLAPPING;
                        count <= COUNT_WIDTH'(OVERLAP - 1);
                    end else if (phase == SETTLING) begin
                        if (count == 0) begin
                            ready <= 1'b1;
                            phase <= STEADY;
                        end else begin
                            count <= count - 1'b1;
                        end
                    end
                end
            endcase
        end
    end

endmodule
