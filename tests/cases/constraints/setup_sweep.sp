* second method: {{cell}} setup of a rising D, found by moving the capture edge in fixed steps
* D rises 1 ns after the priming edge and stays high. The capture edge follows it by each setup
* time in turn, and Q of every run is written to a file for the test to judge.

.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.temp 25
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} slew={{slew}} s=2n
.param ramp={slew/0.6}
.param t0=0.4n td={t0+1n} tcap={td+s}

vvdd vdd 0 {vdd}
vvss vss 0 0
* priming pulse with D low, then the capture edge
vclk clk 0 pwl(0 0 {t0-ramp/2} 0 {t0+ramp/2} {vdd} {t0+0.5n+ramp/2} {vdd} {t0+0.5n+1.5*ramp} 0 {tcap-ramp/2} 0 {tcap+ramp/2} {vdd})
vd d 0 pwl(0 0 {td-ramp/2} 0 {td+ramp/2} {vdd})
vrb rb 0 {vdd}

* the cell in the kit's port order, and 0.5 fF on each output
{{instance}}
{{loads}}
.control
set num_threads=1
set wr_singlescale
compose setups values {{setups}}
let count = {{count}}
let ramp = {{slew}} / 0.6
let tmax = ramp / 10
if tmax gt 10e-12
  let tmax = 10e-12
end
let j = 0
let sv = 0
let tstop = 0
while j lt count
  let sv = setups[j]
  alterparam s = $&sv
  reset
  let tstop = 1.4e-9 + sv + ramp + 1e-9
  tran 1e-12 $&tstop 0 $&tmax
  wrdata {{folder}}/q$&j v(q)
  echo "HT $&j s=$&sv"
  destroy all
  let j = j + 1
end
.endc

.end
