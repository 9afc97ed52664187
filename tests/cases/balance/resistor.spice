* resistor: an RC extraction splits Y into pieces
.subckt resistor A A_N Y Y_N PC CS VNW GND
R0 Y Y.n1 12.5
C0 Y.n1 PC 1f
C1 Y_N PC 1f
.ends resistor
