* b_only: B without B_N
.subckt b_only A A_N B Y Y_N PC CS VNW GND
C0 Y PC 1f
C1 Y_N PC 1f
C2 Y B 1f
.ends b_only
