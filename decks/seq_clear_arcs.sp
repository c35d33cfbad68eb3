* headtail clear arc sweep: {{cell}} {{related}} to {{output}} at {{corner}}
* Each point stores the bit that the pin under test moves away from with a priming clock edge, sets
* the clock and the other inputs to the point's side state, then asserts the pin and prints one
* tagged line.

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}
* tighter truncation and relative tolerance, as in the combinational sweep
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} slew={{first_slew}} cload={{first_load}}
.param clkside={{first_clock}}
{{side_params}}
.param tr={slew/0.6} cr={{data_ramp}} high={{high}}
* priming edge by its 50% point, the inputs to their side levels 1 ns later, the pin under test
* 3 ns after the edge
.param t1={{t1}}
.param tp={t1+cr/2} td1={tp+1n} tc={tp+3n} tstart={tc-tr/2}

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {tp-cr/2} 0 {tp+cr/2} {vdd} {tp+cr/2+high} {vdd} {tp+1.5*cr+high} {clkside})
{{side_sources}}* the pin under test falls from tstart along {{edge_name}}, stretched to the point's slew
vclr clr 0 pwl(0 {vdd}
+ {{clear_edge}})
{{tie_sources}}

* cell and load
{{instance}}
cload out 0 {cload}

.control
set num_threads=1
* a trailing 0 keeps a one-point list a vector, which ngspice can index
compose pt_slew values {{slews}} 0
compose pt_load values {{loads}} 0
compose pt_clock values {{clock_levels}} 0
{{side_vectors}}let npt = {{points}}
let k = 0
while k < npt
  let s = pt_slew[k]
  let c = pt_load[k]
  let vc = pt_clock[k]
  alterparam slew = $&s
  alterparam cload = $&c
  alterparam clkside = $&vc
{{side_alter}}  reset

  * maximum step: a tenth of the clear ramp, at most the step limit
  let tr = s / 0.6
  let tmax = tr / 10
  if tmax > {{step_limit}}
    let tmax = {{step_limit}}
  end
  let tc = {{t1}} + {{data_ramp}} / 2 + 3n
  let ta1 = tc - tr / 2
  let tb1 = tc + tr / 2 + {{settle}}
  let tq1 = ta1 - 200p
  let tz1 = tb1 - 300p
  tran {{print_step}} $&tb1 0 $&tmax

  meas tran vbegin find v(out) at=$&ta1
  meas tran in1 when v(clr)={{vin_delay_fall}} fall=1 td=$&ta1
  meas tran out1 when v(out)={{vout_delay_1}} cross=1 td=$&ta1
  meas tran lo1 when v(out)={{vout_lower_1}} cross=1 td=$&ta1
  meas tran hi1 when v(out)={{vout_upper_1}} cross=1 td=$&ta1
  let tlast = tb1 - {{print_step}}
  meas tran vend1 find v(out) at=$&tlast
  meas tran qdd1 integ i(vvdd) from=$&ta1 to=$&tlast
  meas tran idd0 avg i(vvdd) from=$&tq1 to=$&ta1
  meas tran idd1 avg i(vvdd) from=$&tz1 to=$&tlast

  echo "HT $&k slew=$&s load=$&c clock=$&vc ta1=$&ta1 tb1=$&tlast vbegin=$&vbegin in1=$&in1 out1=$&out1 lo1=$&lo1 hi1=$&hi1 vend1=$&vend1 qdd1=$&qdd1 idd0=$&idd0 idd1=$&idd1"
  destroy all
  let k = k + 1
end
.endc

.end
