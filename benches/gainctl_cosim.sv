`timescale 1ns / 1ps

module gainctl_cosim (
    input  logic [2:0] controls,
    output logic [2:0] selects
);

    sahla_gainctl gainctl (
        .clock(controls[2]),
        .reset_n(controls[1]),
        .gain(controls[0]),
        .sel2(selects[2]),
        .sel8(selects[1]),
        .ready(selects[0])
    );

endmodule
