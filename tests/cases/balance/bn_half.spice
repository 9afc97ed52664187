* bn_half: C(Y, B_N) is 1.5 fF and C(Y_N, B_N) 1.0 fF, every other pair even
.subckt bn_half A A_N B B_N Y Y_N PC CS VNW GND
X0 Y A PC GND sg13_lv_nmos w=0.5u l=0.13u
X1 Y_N A_N PC GND sg13_lv_nmos w=0.5u l=0.13u
C0 Y B_N 1.5f
C1 B_N Y_N 1000a
C2 Y B 1.25e-15
C3 Y_N B 0.00125p
C4 Y PC 2f
C5 PC Y_N 1f
C6 Y_N PC 1fF
C7 Y GND 0.5f
C8 GND Y_N 500a
C9 A GND 1f
C10 A_N GND 1f
C11 CS PC 1f
C12 VNW
+ GND 1f
.ends bn_half
