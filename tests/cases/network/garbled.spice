* garbled: XU3 has lost its source
.subckt garbled A A_N B B_N Y Y_N PC CS VNW GND
XU1 PC A UA GND sg13_lv_nmos w=0.5u l=0.13u
XU3 UA B GND sg13_lv_nmos w=0.5u l=0.13u
.ends garbled
