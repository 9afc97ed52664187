* study_notbuf_p2: lisca_notbuf_x1 with P1 and P2 at twice their width, for the pipeline study only

.subckt study_notbuf_p2 A A_N Y Y_N PC CS VNW GND
* latch
XP1 Y Y_N PC VNW sg13_lv_pmos w=1u l=0.13u
XP2 Y_N Y PC VNW sg13_lv_pmos w=1u l=0.13u
XN1 Y Y_N GND GND sg13_lv_nmos w=0.5u l=0.13u
XN2 Y_N Y GND GND sg13_lv_nmos w=0.5u l=0.13u
* upper evaluation network
XN3 PC A Y GND sg13_lv_nmos w=0.5u l=0.13u
XN4 PC A_N Y_N GND sg13_lv_nmos w=0.5u l=0.13u
* lower evaluation network
XN5 Y A_N GND GND sg13_lv_nmos w=0.5u l=0.13u
XN6 Y_N A GND GND sg13_lv_nmos w=0.5u l=0.13u
* N7, one finger in each p-region
XN7A Y CS Y_N GND sg13_lv_nmos w=0.5u l=0.13u
XN7B Y_N CS Y GND sg13_lv_nmos w=0.5u l=0.13u
.ends study_notbuf_p2
