* second method: sg13g2_sdfbbp_1 held by {{pin}} from power-up with CLK low, released x after CLK rises

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.options trtol=1 reltol=1e-4

* No clock edge comes before the edge under test at 3.4 ns, so the clocked stack nodes of the
* master stay at the level the operating point gives them, as behind a clock stopped for long.
* D holds the bit that {{pin}} does not force.
.param vdd={{vdd}} rpin={{pin_ramp}} rclk={{clock_ramp}} tc=3.4n x={{release}}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {tc-rclk/2} 0 {tc+rclk/2} {vdd})
vd d 0 {{d_level}}
vscd scd 0 0
vsce sce 0 0
vreset reset_b 0 {{reset_wave}}
vset set_b 0 {{set_wave}}

* ports in the kit's order Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
xdut q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1
cq q 0 0.5f
cqn q_n 0 0.5f

.control
set num_threads=1
tran 1p {{stop}} 0 1p

* Q before the clock edge, its extremes from the start of the edge to the end, and at the end
meas tran qbefore find v(q) at={{edge_start}}
meas tran qmin min v(q) from={{edge_start}} to={{last}}
meas tran qmax max v(q) from={{edge_start}} to={{last}}
meas tran qend find v(q) at={{last}}
echo "HT 0 qbefore=$&qbefore qmin=$&qmin qmax=$&qmax qend=$&qend"
.endc

.end
