* Ideal-switch stand-in with the NOT/BUF ports: PC reaches Y while A is high
* and Y_N while A_N is high, and the other rail is pulled to GND
.subckt lisca_switch_standin A A_N Y Y_N PC CS VNW GND
S1 PC Y A GND ideal
S2 PC Y_N A_N GND ideal
S3 Y GND A_N GND ideal
S4 Y_N GND A GND ideal
.model ideal sw vt=0.3 vh=0 ron=1k roff=1e12
.ends
