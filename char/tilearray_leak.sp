* lisca_tilearray: current drawn from VNW into GND across the array's junctions

* Every pin inside the array floats, so each node gets 1 Tohm to ground for
* the operating point; the one on VNW adds 1.2 pA to the figure
.option rshunt=1e12

Xarray vnw 0 lisca_tilearray
Vvnw vnw 0 {vdd}

.control
op
let leak_na = abs(i(Vvnw)) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
