.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}
* the truncation and tolerance of decks/comb_sweep.sp, so path, stage and cell figures agree
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} rseg={{first_rseg}} cseg={{first_cseg}}
.param tr={{clock_ramp}} dr={{data_ramp}} high={{high}}
* clock edges by their 50% points: the priming edge with D at the old value, D changing 1 ns
* later, the rising launch 2 ns after that, D returning 1 ns after it and the falling launch
* 3 ns after the rising one
.param t1={{t1}}
.param tp={t1+tr/2} td1={tp+1n} tl1={tp+3n} td2={tl1+1n} tl2={tl1+3n}

* one pi segment: series resistance with half the segment capacitance at either end
.subckt wire_segment near far
rseries near far {rseg}
cnear near 0 {cseg/2}
cfar far 0 {cseg/2}
.ends

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0
+ {tp-tr/2} 0 {tp+tr/2} {vdd} {tp+tr/2+high} {vdd} {tp+1.5*tr+high} 0
+ {tl1-tr/2} 0 {tl1+tr/2} {vdd} {tl1+tr/2+high} {vdd} {tl1+1.5*tr+high} 0
+ {tl2-tr/2} 0 {tl2+tr/2} {vdd} {tl2+tr/2+high} {vdd} {tl2+1.5*tr+high} 0)
vd d 0 pwl(0 0 {td1-dr/2} 0 {td1+dr/2} {vdd} {td2-dr/2} {vdd} {td2+dr/2} 0)

* launch flop and driver
{{launch_instance}}
* the flop's Q pin (lq) and the driver input (q) are two nodes, so the state check reads the pin
* and the timing measures read the driver input
{{launch_join}}
{{driver_instance}}

* wire, or for a twin a 0 V source from drive to pin, so both decks measure the same nodes
{{ladder}}

* capture flop
{{capture_instance}}

