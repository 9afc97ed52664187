// lisca_notbuf_x1: four-phase dual-rail NOT/BUF (Y follows A)
//
// The pair (A, A_N) is sampled as PC rises.  Y and Y_N then hold the value
// while PC is high and drop to the null spacer (both low) once PC is low.
// A null or both-high input pair at evaluate, or CS high while PC is high,
// gives X on both rails.

`timescale 1ns / 1ps

module lisca_notbuf_x1 (A, A_N, Y, Y_N, PC, CS);
    input  A, A_N, PC, CS;
    output Y, Y_N;

    reg value;

    initial value = 1'bx;

    always @(posedge PC)
        if (A === 1'b1 && A_N === 1'b0)
            value = 1'b1;
        else if (A === 1'b0 && A_N === 1'b1)
            value = 1'b0;
        else
            value = 1'bx;

    assign Y   = (PC === 1'b0) ? 1'b0 : (PC === 1'b1 && CS === 1'b0) ?  value : 1'bx;
    assign Y_N = (PC === 1'b0) ? 1'b0 : (PC === 1'b1 && CS === 1'b0) ? ~value : 1'bx;
endmodule
