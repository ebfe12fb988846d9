// ------------------------------------------------------------------------------
// hvreg_null_x1.v   Behavioural stand-in model of hvreg_null_x1
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module hvreg_null_x1 (D0, D1, S, R, Q0, Q1);
    input  D0, D1, S, R;
    output Q0, Q1;
    reg    q0, q1;

    always @(D0 or S or R)
        if (S | R)
            q0 = 1'b0;
        else if (D0)
            q0 = 1'b1;

    always @(D1 or S or R)
        if (S | R)
            q1 = 1'b0;
        else if (D1)
            q1 = 1'b1;

    buf (Q0, q0);
    buf (Q1, q1);

    specify
        (D0 => Q0) = (0.3000, 0.3000);
        (S  => Q0) = (0.3000, 0.3000);
        (R  => Q0) = (0.3000, 0.3000);
        (D1 => Q1) = (0.3000, 0.3000);
        (S  => Q1) = (0.3000, 0.3000);
        (R  => Q1) = (0.3000, 0.3000);
    endspecify
endmodule
`endcelldefine
