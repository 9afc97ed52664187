* worst_pc: Y-Y_N to PC +0.4 fF, then to GND -0.3 fF
.subckt worst_pc A A_N Y Y_N PC CS VNW GND
C0 Y PC 1.4f
C1 Y_N PC 1.0f
C2 Y GND 1.0f
C3 Y_N GND 1.3f
C4 A GND 1f
C5 A_N GND 1f
C6 CS VNW 1f
.ends worst_pc
