* second method: sg13g2_dfrbp_1 static currents at the operating point, CLK and D low, RESET_B high

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vclk clk 0 0
vd d 0 0
vreset reset_b 0 {{vdd}}

* ports in the kit's order Q Q_N CLK D RESET_B VDD VSS
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
op

* a source's current flows from its positive node through it, so a pin draws -i(source)
let q = v(q)
let qn = v(q_n)
let idd = -i(vvdd)
let iclk = -i(vclk)
let id = -i(vd)
let ireset = -i(vreset)
echo "HT 0 q=$&q qn=$&qn idd=$&idd iclk=$&iclk id=$&id ireset=$&ireset"
.endc

.end
