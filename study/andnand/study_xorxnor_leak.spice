* study_xorxnor_leak: XOR/XNOR on the plain two-level tree, each inner node with an off device to the other supply

.subckt study_xorxnor_leak A A_N B B_N Y Y_N PC CS VNW GND
* latch
XP1 Y Y_N PC VNW sg13_lv_pmos w=0.5u l=0.13u
XP2 Y_N Y PC VNW sg13_lv_pmos w=0.5u l=0.13u
XN1 Y Y_N GND GND sg13_lv_nmos w=0.5u l=0.13u
XN2 Y_N Y GND GND sg13_lv_nmos w=0.5u l=0.13u
* upper tree, PC to the true rail
XU1 PC A UA GND sg13_lv_nmos w=0.5u l=0.13u
XU2 PC A_N UAN GND sg13_lv_nmos w=0.5u l=0.13u
XU3 UA B Y_N GND sg13_lv_nmos w=0.5u l=0.13u
XU4 UA B_N Y GND sg13_lv_nmos w=0.5u l=0.13u
XU5 UAN B Y GND sg13_lv_nmos w=0.5u l=0.13u
XU6 UAN B_N Y_N GND sg13_lv_nmos w=0.5u l=0.13u
* lower tree, the false rail to GND
XL1 LA A GND GND sg13_lv_nmos w=0.5u l=0.13u
XL2 LAN A_N GND GND sg13_lv_nmos w=0.5u l=0.13u
XL3 Y B LA GND sg13_lv_nmos w=0.5u l=0.13u
XL4 Y_N B_N LA GND sg13_lv_nmos w=0.5u l=0.13u
XL5 Y_N B LAN GND sg13_lv_nmos w=0.5u l=0.13u
XL6 Y B_N LAN GND sg13_lv_nmos w=0.5u l=0.13u
* off devices, gate on GND: upper inner nodes to GND, lower ones to PC
XD1 UA GND GND GND sg13_lv_nmos w=0.5u l=0.13u
XD2 UAN GND GND GND sg13_lv_nmos w=0.5u l=0.13u
XD3 PC GND LA GND sg13_lv_nmos w=0.5u l=0.13u
XD4 PC GND LAN GND sg13_lv_nmos w=0.5u l=0.13u
* N7, one finger in each p-region
XN7A Y CS Y_N GND sg13_lv_nmos w=0.5u l=0.13u
XN7B Y_N CS Y GND sg13_lv_nmos w=0.5u l=0.13u
.ends study_xorxnor_leak
