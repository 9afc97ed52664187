* lisca_endcap: well and substrate ties only

.subckt lisca_endcap VNW GND
.ends lisca_endcap
