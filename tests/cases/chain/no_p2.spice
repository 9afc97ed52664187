* lisca_notbuf_x1 as extracted, with X8 (P2) left out
.subckt lisca_notbuf_x1 A A_N Y Y_N PC CS VNW GND
X0 Y A PC GND sg13_lv_nmos ad=95f pd=0.88u as=0.2375p ps=1.95u w=0.5u l=0.13u pre_layout=0
X1 GND A_N Y GND sg13_lv_nmos ad=0.12875p pd=1.015u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X2 Y_N CS Y GND sg13_lv_nmos ad=0.17p pd=1.68u as=0.13p ps=1.02u w=0.5u l=0.13u pre_layout=0
X3 GND Y Y_N GND sg13_lv_nmos ad=0.12875p pd=1.015u as=0.13p ps=1.02u w=0.5u l=0.13u pre_layout=0
X4 Y_N A GND GND sg13_lv_nmos ad=95f pd=0.88u as=0.12875p ps=1.015u w=0.5u l=0.13u pre_layout=0
X5 Y_N CS Y GND sg13_lv_nmos ad=0.13p pd=1.02u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X6 Y Y_N PC VNW sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 PC A_N Y_N GND sg13_lv_nmos ad=0.2375p pd=1.95u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X9 Y Y_N GND GND sg13_lv_nmos ad=0.13p pd=1.02u as=0.12875p ps=1.015u w=0.5u l=0.13u pre_layout=0
Cw0 A A_N 1.4718e-16
Cw1 A GND 4.8598e-16
Cw2 A PC 8.86e-18
Cw3 A PC 1.845e-17
Cw4 A VNW 1.657e-16
Cw5 A Y 1.7584e-16
Cw6 A Y_N 3.546e-17
Cw7 A_N GND 4.8598e-16
Cw8 A_N PC 8.86e-18
Cw9 A_N PC 1.845e-17
Cw10 A_N VNW 1.657e-16
Cw11 A_N Y 3.546e-17
Cw12 A_N Y_N 1.7584e-16
Cw13 CS GND 7.5181e-16
Cw14 CS GND 7.5181e-16
Cw15 CS PC 7.0381e-16
Cw16 CS PC 7.0381e-16
Cw17 CS VNW 6.343e-17
Cw18 CS VNW 6.343e-17
Cw19 CS Y 3.319e-17
Cw20 CS Y 1.2049e-16
Cw21 CS Y_N 3.319e-17
Cw22 CS Y_N 1.2049e-16
Cw23 GND PC 8.1695e-16
Cw24 GND PC 8.1695e-16
Cw25 GND VNW 2.8927e-16
Cw26 GND Y 8.2987e-16
Cw27 GND Y_N 8.2987e-16
Cw28 PC VNW 3.3002e-16
Cw29 PC VNW 3.3002e-16
Cw30 PC Y 2.766e-17
Cw31 PC Y 3.8734e-16
Cw32 PC Y_N 2.766e-17
Cw33 PC Y_N 3.8734e-16
Cw34 VNW Y 3.0234e-16
Cw35 VNW Y_N 3.0234e-16
Cw36 Y Y_N 1.5261e-16
.ends lisca_notbuf_x1
