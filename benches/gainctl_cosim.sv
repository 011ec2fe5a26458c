`timescale 1ns / 1ps

// d_cosim maps the first node of each vector in the deck to the top bit, so the deck lists the
// clock, reset_n, gain[1] and gain[0], then the inverted sel2, sel4, sel8 and ready
module gainctl_cosim (
    input  logic [3:0] controls,
    output logic [3:0] selects
);

    logic sel2;

    sahla_gainctl gainctl (
        .clock(controls[3]),
        .reset_n(controls[2]),
        .gain(controls[1:0]),
        .sel2(sel2),
        .sel4(selects[2]),
        .sel8(selects[1]),
        .ready(selects[0])
    );

    // d_cosim gives every output 0 at the operating point, which would leave every tap open
    // and the OTA inputs floating; sel2 leaves inverted and an inverter cell restores it
    assign selects[3] = !sel2;

endmodule
