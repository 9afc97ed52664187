* stand-in for lisca_endcap with a known 1.2 MOhm path from VNW to GND
.subckt lisca_endcap VNW GND
R1 VNW GND 1.2meg
.ends lisca_endcap
