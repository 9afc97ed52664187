* no_vnw: the well rail is not a port
.subckt no_vnw A A_N Y Y_N PC CS GND
C0 Y PC 1f
C1 Y_N PC 1f
.ends no_vnw
