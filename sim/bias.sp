bias bench
vdd VDD 0 {vdd}
xb VDD ibias vbn vbp iduty VDD 0 bias
.control
set num_threads=1
op
let ib = i(vdd)
echo "x = 1"
.endc
.end
