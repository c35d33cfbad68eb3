* second method: sg13g2_dfrbp_1 cleared from a stored 1 with CLK low and D high, RESET_B to Q

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25

* one clock pulse from 0.5 ns to about 1.6 ns stores D = 1, and RESET_B starts to fall at 4 ns
.param vdd={{vdd}} ramp={{ramp}} tclear=4n

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5n {ramp} {ramp} 1n 100n)
vd d 0 {vdd}
vreset reset_b 0 pwl(0 {vdd} {tclear} {vdd} {tclear+ramp} 0)

* ports in the kit's order Q Q_N CLK D RESET_B VDD VSS
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cload q 0 {{load}}

.control
set num_threads=1
tran 1p 6n 0 1p

* Q must hold the stored 1 before the clear and 0 at the end, and the delay runs to its first falling midpoint crossing
meas tran qbefore find v(q) at=3.9n
meas tran qafter find v(q) at=6n
meas tran tin when v(reset_b)={{half}} fall=1
meas tran tout when v(q)={{half}} fall=1 td=3.9n
let delay = tout - tin
echo "HT 0 qbefore=$&qbefore qafter=$&qafter tin=$&tin tout=$&tout delay=$&delay"
.endc

.end
