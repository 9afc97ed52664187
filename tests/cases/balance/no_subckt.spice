* no_subckt: capacitors with no subcircuit around them
C0 Y PC 1f
C1 Y_N PC 1f
