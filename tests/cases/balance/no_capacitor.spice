* no_capacitor: devices only, as from an extraction without parasitics
.subckt no_capacitor A A_N Y Y_N PC CS VNW GND
X0 Y A PC GND sg13_lv_nmos w=0.5u l=0.13u
.ends no_capacitor
