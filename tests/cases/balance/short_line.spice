* short_line: C1 has lost its value
.subckt short_line A A_N Y Y_N PC CS VNW GND
C0 Y PC 1f
C1 Y_N PC
.ends short_line
