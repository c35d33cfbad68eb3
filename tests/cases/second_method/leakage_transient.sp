* second method: sg13g2_buf_4 settled supply current with A held low and then high

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
* the trapezoidal rule leaves the supply current ringing from step to step after the edge;
* gear damps it, so the current at the end of each hold is the static one
.options method=gear

.param vdd={{vdd}} hold={{hold}}

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0 {hold} 0 {hold+50p} {vdd} {2*hold+50p} {vdd})

* ports in the kit's order X A VDD VSS
xdut out in vdd vss sg13g2_buf_4

.control
set num_threads=1
let tlow = {{hold}}
let thigh = 2 * {{hold}} + 50e-12
tran 1e-12 $&thigh 0 10e-12
meas tran ilow find i(vvdd) at=$&tlow
meas tran ihigh find i(vvdd) at=$&thigh
meas tran ipin find i(vin) at=$&thigh
let low = -ilow
let high = -ihigh
let pin_high = -ipin
echo "HT 0 low=$&low high=$&high pin_high=$&pin_high"
.endc

.end
