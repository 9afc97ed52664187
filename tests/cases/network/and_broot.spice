* and_broot: AND/NAND on the two-level tree with B at the root and A at the leaves

.subckt and_broot A A_N B B_N Y Y_N PC CS VNW GND
* latch
XP1 Y Y_N PC VNW sg13_lv_pmos w=0.5u l=0.13u
XP2 Y_N Y PC VNW sg13_lv_pmos w=0.5u l=0.13u
XN1 Y Y_N GND GND sg13_lv_nmos w=0.5u l=0.13u
XN2 Y_N Y GND GND sg13_lv_nmos w=0.5u l=0.13u
* upper tree
XU1 PC B UB GND sg13_lv_nmos w=0.5u l=0.13u
XU2 PC B_N UBN GND sg13_lv_nmos w=0.5u l=0.13u
XU3 UB A Y GND sg13_lv_nmos w=0.5u l=0.13u
XU4 UB A_N Y_N GND sg13_lv_nmos w=0.5u l=0.13u
XU5 UBN A Y_N GND sg13_lv_nmos w=0.5u l=0.13u
XU6 UBN A_N Y_N GND sg13_lv_nmos w=0.5u l=0.13u
* lower tree
XL1 LB B GND GND sg13_lv_nmos w=0.5u l=0.13u
XL2 LBN B_N GND GND sg13_lv_nmos w=0.5u l=0.13u
XL3 Y_N A LB GND sg13_lv_nmos w=0.5u l=0.13u
XL4 Y A_N LB GND sg13_lv_nmos w=0.5u l=0.13u
XL5 Y A LBN GND sg13_lv_nmos w=0.5u l=0.13u
XL6 Y A_N LBN GND sg13_lv_nmos w=0.5u l=0.13u
* N7
XN7 Y CS Y_N GND sg13_lv_nmos w=0.5u l=0.13u
.ends and_broot
