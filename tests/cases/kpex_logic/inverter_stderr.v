// ------------------------------------------------------------------------------
// inverter_stderr.v   Inverter model that writes to stderr
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module hvinv_x1 (A, Z);
    input  A;
    output Z;

    assign Z = ~A;

    initial $fdisplay(32'h8000_0002, "model warning");
endmodule
