* stand-in for lisca_endcap with no path from VNW to GND
.subckt lisca_endcap VNW GND
C1 VNW GND 1f
.ends lisca_endcap
