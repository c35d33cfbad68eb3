* second method: sg13g2_sdfbbp_1 launching SCD through the scan mux with SCE and D high, CLK to Q

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25

* a priming clock pulse from 0.5 ns stores SCD = 0, SCD rises at 2 ns and the launch edge is at 3.5 ns
.param vdd={{vdd}} ramp={{ramp}} tlaunch=3.5n

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 1.5n {vdd} {1.5n+ramp} 0 {tlaunch-ramp/2} 0 {tlaunch+ramp/2} {vdd})
vd d 0 {vdd}
vscd scd 0 pwl(0 0 2n 0 {2n+ramp} {vdd})
vsce sce 0 {vdd}
vreset reset_b 0 {vdd}
vset set_b 0 {vdd}

* ports in the kit's order Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
xdut q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1
cload q 0 {{load}}

.control
set num_threads=1
tran 1p 5n 0 1p

* Q must hold the stored 0 before the launch and 1 at the end
meas tran qbefore find v(q) at=3.4n
meas tran qafter find v(q) at=5n
meas tran tin when v(clk)={{half}} rise=2
meas tran tout when v(q)={{half}} rise=1 td=3.4n
let delay = tout - tin
echo "HT 0 qbefore=$&qbefore qafter=$&qafter tin=$&tin tout=$&tout delay=$&delay"
.endc

.end
