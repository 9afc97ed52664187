// lisca_xorxnor_x1: four-phase dual-rail XOR/XNOR (Y = A ^ B)
//
// The pairs (A, A_N) and (B, B_N) are sampled as PC rises.  Y and Y_N then
// hold the value while PC is high and drop to the null spacer (both low)
// once PC is low.  A null or both-high pair at evaluate, or CS high while
// PC is high, gives X on both rails.

`timescale 1ns / 1ps

module lisca_xorxnor_x1 (A, A_N, B, B_N, Y, Y_N, PC, CS);
    input  A, A_N, B, B_N, PC, CS;
    output Y, Y_N;

    reg value;

    initial value = 1'bx;

    // 1, 0, or x for a pair that is null or both high
    function rail;
        input t, f;
        rail = (t === 1'b1 && f === 1'b0) ? 1'b1 :
               (t === 1'b0 && f === 1'b1) ? 1'b0 : 1'bx;
    endfunction

    always @(posedge PC)
        if (rail(A, A_N) === 1'bx || rail(B, B_N) === 1'bx)
            value = 1'bx;
        else
            value = rail(A, A_N) ^ rail(B, B_N);

    assign Y   = (PC === 1'b0) ? 1'b0 : (PC === 1'b1 && CS === 1'b0) ?  value : 1'bx;
    assign Y_N = (PC === 1'b0) ? 1'b0 : (PC === 1'b1 && CS === 1'b0) ? ~value : 1'bx;
endmodule
