* header
.param vdd=1.2
.param cload_ff=10
.param freq_mhz=13.56
