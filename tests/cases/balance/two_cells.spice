* two_cells: two subcircuits in one netlist
.subckt first A A_N Y Y_N PC CS VNW GND
C0 Y PC 1f
.ends first
.subckt second A A_N Y Y_N PC CS VNW GND
C0 Y PC 1f
.ends second
