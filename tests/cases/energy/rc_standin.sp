* RC stand-in with the NOT/BUF ports: PC charges Y through r_pc, set by the header
.subckt lisca_rc_standin A A_N Y Y_N PC CS VNW GND
R1 PC Y {r_pc}
* gives Y_N a DC path
R2 Y_N GND 1e9
.ends
