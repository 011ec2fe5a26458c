`timescale 1ns / 1ps

// d_cosim maps the first node of each vector in the deck to the top bit
module gainctl_cosim (
    input  logic [2:0] controls,
    output logic [2:0] selects
);

    logic sel2;

    sahla_gainctl gainctl (
        .clock(controls[2]),
        .reset_n(controls[1]),
        .gain(controls[0]),
        .sel2(sel2),
        .sel8(selects[1]),
        .ready(selects[0])
    );

    // d_cosim gives every output 0 at the operating point, which would leave both taps open
    // and the OTA inputs floating; sel2 leaves inverted and an inverter cell restores it
    assign selects[2] = !sel2;

endmodule
