* enable_gate: XU2 is gated by a net that is no input rail
.subckt enable_gate A A_N B B_N Y Y_N PC CS VNW GND
XU1 PC A UA GND sg13_lv_nmos w=0.5u l=0.13u
XU2 UA EN Y GND sg13_lv_nmos w=0.5u l=0.13u
.ends enable_gate
