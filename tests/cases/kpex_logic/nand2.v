// ------------------------------------------------------------------------------
// nand2.v   Verilog model of the nand2 netlist case
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module nand2 (A, B, Z);
    input  A, B;
    output Z;

    assign Z = ~(A & B);
endmodule
