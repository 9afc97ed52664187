* worst_gnd: Y-Y_N to PC +0.3 fF, then to GND -0.45 fF
.subckt worst_gnd A A_N Y Y_N PC CS VNW GND
C0 Y PC 1.3f
C1 Y_N PC 1.0f
C2 Y GND 1.0f
C3 Y_N GND 1.45f
C4 A GND 1f
C5 A_N GND 1f
C6 CS VNW 1f
.ends worst_gnd
