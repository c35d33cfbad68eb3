* headtail clock arc sweep: {{cell}} {{related}} to {{output}} at {{corner}}
* Each point primes the flop with D at its old value, launches the new value and then the old
* one again, and prints one tagged line. The first launch moves the output up.

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}
* tighter truncation and relative tolerance, as in the combinational sweep
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} slew={{first_slew}} cload={{first_load}}
.param tr={slew/0.6} dr={{data_ramp}} high={{high}} lhigh={{launch_high}}
* clock edges by their 50% points: the priming edge, a launch 3 ns later and a second launch
* 1 ns after D has returned, which it does once the clock is low again
.param t1={{t1}}
.param tp={t1+tr/2} td1={tp+1n} tl1={tp+3n}
.param td2={tl1+1.5*tr+lhigh+100p+dr/2} tl2={td2+1n}
.param dold={{data_old}} dnew={vdd-dold}

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0
+ {tp-tr/2} 0 {tp+tr/2} {vdd} {tp+tr/2+high} {vdd} {tp+1.5*tr+high} 0
+ {tl1-tr/2} 0 {tl1+tr/2} {vdd} {tl1+tr/2+lhigh} {vdd} {tl1+1.5*tr+lhigh} 0
+ {tl2-tr/2} 0 {tl2+tr/2} {vdd} {tl2+tr/2+lhigh} {vdd} {tl2+1.5*tr+lhigh} 0)
vd d 0 pwl(0 {dold} {td1-dr/2} {dold} {td1+dr/2} {dnew} {td2-dr/2} {dnew} {td2+dr/2} {dold})
{{tie_sources}}

* cell and load
{{instance}}
cload out 0 {cload}

.control
set num_threads=1
* a trailing 0 keeps a one-point list a vector, which ngspice can index
compose pt_slew values {{slews}} 0
compose pt_load values {{loads}} 0
let npt = {{points}}
let k = 0
while k < npt
  let s = pt_slew[k]
  let c = pt_load[k]
  alterparam slew = $&s
  alterparam cload = $&c
  reset

  * maximum step: a tenth of the clock ramp, at most the step limit
  let tr = s / 0.6
  let tmax = tr / 10
  if tmax > {{step_limit}}
    let tmax = {{step_limit}}
  end
  let tp = {{t1}} + tr / 2
  let tl1 = tp + 3n
  let tl2 = tl1 + 1.5 * tr + {{launch_high}} + 100p + {{data_ramp}} / 2 + 1n
  let tstop = tl2 + tr / 2 + {{launch_high}}
  tran {{print_step}} $&tstop 0 $&tmax

  * first launch, output rising
  let ta1 = tl1 - tr / 2
  let tb1 = tl1 + tr / 2 + {{launch_high}}
  let tq1 = ta1 - 200p
  let tz1 = tb1 - 300p
  meas tran vbegin find v(out) at=$&ta1
  meas tran in1 when v(clk)={{vin_delay_rise}} rise=1 td=$&ta1
  meas tran out1 when v(out)={{vout_delay_1}} cross=1 td=$&ta1
  meas tran lo1 when v(out)={{vout_lower_1}} cross=1 td=$&ta1
  meas tran hi1 when v(out)={{vout_upper_1}} cross=1 td=$&ta1
  meas tran vend1 find v(out) at=$&tb1
  meas tran qdd1 integ i(vvdd) from=$&ta1 to=$&tb1
  meas tran idd0 avg i(vvdd) from=$&tq1 to=$&ta1
  meas tran idd1 avg i(vvdd) from=$&tz1 to=$&tb1

  * second launch, output falling
  let ta2 = tl2 - tr / 2
  let tb2 = tstop - {{print_step}}
  let tq2 = ta2 - 200p
  let tz2 = tb2 - 300p
  meas tran vmid find v(out) at=$&ta2
  meas tran in2 when v(clk)={{vin_delay_rise}} rise=1 td=$&ta2
  meas tran out2 when v(out)={{vout_delay_2}} cross=1 td=$&ta2
  meas tran lo2 when v(out)={{vout_lower_2}} cross=1 td=$&ta2
  meas tran hi2 when v(out)={{vout_upper_2}} cross=1 td=$&ta2
  meas tran vend2 find v(out) at=$&tb2
  meas tran qdd2 integ i(vvdd) from=$&ta2 to=$&tb2
  meas tran idd2 avg i(vvdd) from=$&tq2 to=$&ta2
  meas tran idd3 avg i(vvdd) from=$&tz2 to=$&tb2

  echo "HT $&k slew=$&s load=$&c ta1=$&ta1 tb1=$&tb1 ta2=$&ta2 tb2=$&tb2 vbegin=$&vbegin in1=$&in1 out1=$&out1 lo1=$&lo1 hi1=$&hi1 vend1=$&vend1 qdd1=$&qdd1 idd0=$&idd0 idd1=$&idd1 vmid=$&vmid in2=$&in2 out2=$&out2 lo2=$&lo2 hi2=$&hi2 vend2=$&vend2 qdd2=$&qdd2 idd2=$&idd2 idd3=$&idd3"
  destroy all
  let k = k + 1
end
.endc

.end
