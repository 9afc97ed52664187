kind = "cells"
kit = "nokit"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "notbuf_x1_ned"
figure = "energy_notbuf_x1.ned_pct"
max = 1.0
unit = "%"
at = {freq_mhz = [1, 10], cload_ff = 10}

[[spec]]
name = "notbuf_x1_nsd"
figure = "energy_notbuf_x1.nsd_pct"
max = 0.5
unit = "%"
at = {freq_mhz = [1, 10], cload_ff = 10}

[[spec]]
name = "notbuf_x1_eav"
figure = "energy_notbuf_x1.eav_fj"
max = 14.4
unit = "fJ"
at = {freq_mhz = [1, 10], cload_ff = 10}

[[spec]]
name = "notbuf_x1_swing"
figure = "energy_notbuf_x1.swing_pct"
min = 95
unit = "%"
at = {freq_mhz = [1, 10], cload_ff = 10}

[[spec]]
name = "notbuf_x1_coupling"
figure = "energy_notbuf_x1.low_peak_mv"
min = -100
max = 100
unit = "mV"
at = {freq_mhz = 1, cload_ff = 10}

[[spec]]
name = "notbuf_x1_fmax"
figure = "fmax_notbuf_x1.fmax_mhz"
min = 200
unit = "MHz"
at = {cload_ff = 10}

[[spec]]
name = "notbuf_x1_ned_stretch"
figure = "energy_notbuf_x1.ned_pct"
max = 0.1
unit = "%"
at = {freq_mhz = [1, 10], cload_ff = 10}
stretch = true
