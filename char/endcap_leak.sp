* lisca_endcap: current drawn from VNW through the well and substrate ties

Xcap vnw 0 lisca_endcap
Vvnw vnw 0 {vdd}

.control
op
let leak_na = abs(i(Vvnw)) * 1e9
echo "leak_na = $&leak_na"
.endc
.end
