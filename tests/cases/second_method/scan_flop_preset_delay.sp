* second method: sg13g2_sdfbbp_1 set from a stored 0 with CLK high and D, SCD and SCE low, SET_B to Q

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25

* the clock rises at 0.5 ns and stays high, which stores D = 0, and SET_B falls along the
* committed input edge from 4 ns
.param vdd={{vdd}} ramp={{ramp}}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd})
vd d 0 0
vscd scd 0 0
vsce sce 0 0
vreset reset_b 0 {vdd}
vset set_b 0 pwl(0 {vdd} {{edge}})

* ports in the kit's order Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
xdut q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1
cload q 0 {{load}}

.control
set num_threads=1
tran 1p 5.5n 0 1p

* Q must hold the stored 0 before SET_B falls and 1 at the end
meas tran qbefore find v(q) at=3.9n
meas tran qafter find v(q) at=5.5n
meas tran tin when v(set_b)={{half}} fall=1
meas tran tout when v(q)={{half}} rise=1 td=3.9n
let delay = tout - tin
echo "HT 0 qbefore=$&qbefore qafter=$&qafter tin=$&tin tout=$&tout delay=$&delay"
.endc

.end
