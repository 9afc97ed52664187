// Drives lisca_notbuf_x1 through one four-phase cycle per case and prints
// the rails at mid-hold and after recovery.

`timescale 1ns / 1ps

module notbuf_tb;
    reg A = 0, A_N = 0, PC = 0, CS = 0;
    wire Y, Y_N;

    lisca_notbuf_x1 dut (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .PC(PC), .CS(CS));

    task cycle(input [8*12-1:0] name, input a, input a_n, input cs_in_hold);
        begin
            CS = 1; #10;
            A = a; A_N = a_n; #10;
            CS = 0; #10;
            PC = 1; #10;
            A = 0; A_N = 0; CS = cs_in_hold; #10;
            $display("%0s hold Y=%b Y_N=%b", name, Y, Y_N);
            CS = 0; PC = 0; #10;
            $display("%0s recover Y=%b Y_N=%b", name, Y, Y_N);
        end
    endtask

    initial begin
        cycle("one", 1, 0, 0);
        cycle("zero", 0, 1, 0);
        cycle("null", 0, 0, 0);
        cycle("both_high", 1, 1, 0);
        cycle("cs_in_hold", 1, 0, 1);
        cycle("after", 0, 1, 0);
        $finish;
    end
endmodule
