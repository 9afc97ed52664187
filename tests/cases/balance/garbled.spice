* garbled: the value of C1 is cut
.subckt garbled A A_N Y Y_N PC CS VNW GND
C0 Y PC 1.7584e-16
C1 Y_N PC 1.7584e-1x
.ends garbled
