* stack: an A over B stack from PC to GND, which shorts them in state 11,
* drawn once from PC down and once from GND up

.subckt stack_down A A_N B B_N Y Y_N PC CS VNW GND
XS1 PC A X GND sg13_lv_nmos w=0.5u l=0.13u
XS2 X B GND GND sg13_lv_nmos w=0.5u l=0.13u
.ends stack_down

.subckt stack_up A A_N B B_N Y Y_N PC CS VNW GND
XS1 GND B X GND sg13_lv_nmos w=0.5u l=0.13u
XS2 X A PC GND sg13_lv_nmos w=0.5u l=0.13u
.ends stack_up
