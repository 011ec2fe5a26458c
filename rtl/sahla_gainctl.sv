`timescale 1ns / 1ps

module sahla_gainctl #(
    parameter int OVERLAP = 2,
    parameter int SETTLE = 16
) (
    input  logic clock,
    input  logic reset_n,
    input  logic gain,
    output logic sel2,
    output logic sel8,
    output logic ready
);

    typedef enum logic [1:0] {SETTLING, OVERLAPPING, STEADY} phase_type;

    localparam int COUNT_WIDTH = $clog2(SETTLE + 1);

    logic [1:0] reset_sync;
    logic [2:0] gain_sync;
    logic requested;
    logic target;
    logic [COUNT_WIDTH-1:0] count;
    phase_type phase;

    // reset asserts at once and releases on a clock edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    // two stages against metastability, a third to reject pulses shorter than a clock period
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            gain_sync <= 3'b000;
            requested <= 1'b0;
        end else begin
            gain_sync <= {gain_sync[1:0], gain};
            if (gain_sync[2] == gain_sync[1]) requested <= gain_sync[2];
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= SETTLING;
            target <= 1'b0;
            count <= COUNT_WIDTH'(SETTLE - 1);
            sel2 <= 1'b1;
            sel8 <= 1'b0;
            ready <= 1'b0;
        end else if (!reset_sync[1]) begin
            phase <= SETTLING;
            count <= COUNT_WIDTH'(SETTLE - 1);
        end else begin
            case (phase)
                OVERLAPPING: begin
                    if (count == 0) begin
                        sel2 <= !target;
                        sel8 <= target;
                        phase <= SETTLING;
                        count <= COUNT_WIDTH'(SETTLE - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: begin
                    if (requested != target) begin
                        // make before break: both taps on, the old one released later
                        target <= requested;
                        sel2 <= 1'b1;
                        sel8 <= 1'b1;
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
