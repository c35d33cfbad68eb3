* second method: sg13g2_dfrbp_1 cleared from a stored 1, with the clock low or high after the
* clock edge that stored it, RESET_B to Q and to Q_N

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25

* the clock rises at 0.5 ns, which stores D = 1, and then falls at 1.5 ns or stays high; RESET_B
* falls along the committed input edge, stretched to the point's slew, from 4 ns
.param vdd={{vdd}}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {{clock}}
vd d 0 {vdd}
vreset reset_b 0 pwl(0 {vdd} {{edge}})

* ports in the kit's order Q Q_N CLK D RESET_B VDD VSS
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 {{q_load}}
cqn q_n 0 {{qn_load}}

.control
set num_threads=1
tran 1p 6n 0 1p

* the output must hold its stored level before the clear and the other one at the end; the delay
* runs from the RESET_B delay threshold to the output's, the slew between the output's slew
* thresholds times the derate
meas tran vbefore find v({{out}}) at=3.9n
meas tran vafter find v({{out}}) at=6n
meas tran tin when v(reset_b)={{vin_delay}} fall=1
meas tran tout when v({{out}})={{vout_delay}} {{direction}}=1 td=3.9n
meas tran tlo when v({{out}})={{vout_lower}} {{direction}}=1 td=3.9n
meas tran thi when v({{out}})={{vout_upper}} {{direction}}=1 td=3.9n
let delay = tout - tin
let slew = abs(thi - tlo) * {{derate}}
echo "HT 0 vbefore=$&vbefore vafter=$&vafter delay=$&delay slew=$&slew"
.endc

.end
