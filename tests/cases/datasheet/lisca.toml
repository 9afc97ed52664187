# Trimmed configuration for the datasheet tests: two frequencies, three samples
include = "tests/cases/datasheet/lisca.limits.toml"

[library]
cells = ["lisca_notbuf_x1", "lisca_endcap"]
layout = "build/gds/{cell}.gds"
bias = {VNW = "vdd", GND = "0"}

[[bench]]
name = "energy_notbuf_x1"
command = "tclsh char/energy.tcl lisca_notbuf_x1"
cell = "lisca_notbuf_x1"

[[spec]]
name = "endcap_leak"
figure = "endcap_leak.leak_na"
max = 1
unit = "nA"

[[spec]]
name = "notbuf_x1_ned_mismatch"
figure = "energy_notbuf_x1.ned_pct"
max = 1.0
unit = "%"
about = "energy spread over all transitions, on every mismatch sample"
at = {freq_mhz = 1, cload_ff = 10}
samples = 3

[[spec]]
name = "chain_notbuf_x1_de"
figure = "chain_notbuf_x1.de_pct"
min = -1.0
max = 1.0
unit = "%"
at = {freq_mhz = [1, 13.56], cload_ff = 10}
samples = 20
statistic = "3sigma"
