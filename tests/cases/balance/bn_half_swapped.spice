* bn_half_swapped: bn_half with Y and Y_N exchanged
.subckt bn_half_swapped A A_N B B_N Y_N Y PC CS VNW GND
X0 Y_N A PC GND sg13_lv_nmos w=0.5u l=0.13u
X1 Y A_N PC GND sg13_lv_nmos w=0.5u l=0.13u
C0 Y_N B_N 1.5f
C1 B_N Y 1000a
C2 Y_N B 1.25e-15
C3 Y B 0.00125p
C4 Y_N PC 2f
C5 PC Y 1f
C6 Y PC 1fF
C7 Y_N GND 0.5f
C8 GND Y 500a
C9 A GND 1f
C10 A_N GND 1f
C11 CS PC 1f
C12 VNW
+ GND 1f
.ends bn_half_swapped
