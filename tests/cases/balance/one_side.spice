* one_side: CS reaches Y only, and A's capacitor to GND is written as zero
.subckt one_side A A_N Y Y_N PC CS VNW GND
C0 Y CS 0.2f
C1 Y PC 1f
C2 Y_N PC 1f
C3 A GND 0
.ends one_side
