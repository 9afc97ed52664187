// Drives the two-input cell named by CELL (iverilog -DCELL=NAME) through one
// four-phase cycle per case and prints the rails at mid-hold and after
// recovery.

`timescale 1ns / 1ps

module two_input_tb;
    reg A = 0, A_N = 0, B = 0, B_N = 0, PC = 0, CS = 0;
    wire Y, Y_N;

    `CELL dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N),
               .PC(PC), .CS(CS));

    task cycle(input [8*12-1:0] name, input a, input a_n, input b, input b_n);
        begin
            CS = 1; #10;
            A = a; A_N = a_n; B = b; B_N = b_n; #10;
            CS = 0; #10;
            PC = 1; #10;
            A = 0; A_N = 0; B = 0; B_N = 0; #10;
            $display("%0s hold Y=%b Y_N=%b", name, Y, Y_N);
            PC = 0; #10;
            $display("%0s recover Y=%b Y_N=%b", name, Y, Y_N);
        end
    endtask

    initial begin
        cycle("s00", 0, 1, 0, 1);
        cycle("s01", 0, 1, 1, 0);
        cycle("s10", 1, 0, 0, 1);
        cycle("s11", 1, 0, 1, 0);
        cycle("a_null", 0, 0, 1, 0);
        cycle("b_null", 1, 0, 0, 0);
        cycle("a_high", 1, 1, 1, 0);
        cycle("b_high", 1, 0, 1, 1);
        cycle("zero_null", 0, 1, 0, 0);
        cycle("after", 1, 0, 1, 0);
        $finish;
    end
endmodule
