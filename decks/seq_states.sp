* headtail sequential states: {{cell}} at {{corner}}
* Each point stores a bit with a priming clock edge, moves the inputs to the point's levels and
* lets the cell settle. It then prints the static currents and the charges of one input that
* leaves its level and returns, on one tagged line. A toggling point also prints that input's
* crossings of the slew thresholds and its charge between them on an HC line. A leakage point
* settles for microseconds, because the static current of a flop decays slowly for a long time
* after its last edge.

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}

.param vdd={{vdd}} cr={{ramp}} high={{high}} stored=0 slew={{first_slew}}
.param tramp={slew/0.6}
{{level_params}}
* priming edge by its 50% point, the inputs to their levels 1 ns later, the toggle after the quiet time
.param t1={{t1}} quiet={{first_quiet}} toggle={{first_toggle}}
.param tp={t1+cr/2} td1={tp+1n} ta={tp+quiet} tb={ta+toggle}

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
{{sources}}

{{instance}}

.control
set num_threads=1
* a trailing 0 keeps a one-point list a vector, which ngspice can index
compose pt_stored values {{stored}} 0
compose pt_slew values {{slews}} 0
compose pt_quiet values {{quiet}} 0
compose pt_window values {{windows}} 0
compose pt_toggle values {{toggles}} 0
compose pt_step values {{steps}} 0
{{level_vectors}}
let npt = {{points}}
let k = 0
while k < npt
  let vst = pt_stored[k]
  let s = pt_slew[k]
  let quiet = pt_quiet[k]
  let window = pt_window[k]
  let toggle = pt_toggle[k]
  let tmax = pt_step[k]
  alterparam stored = $&vst
  alterparam slew = $&s
  alterparam quiet = $&quiet
  alterparam toggle = $&toggle
{{level_alter}}
  reset

  let tp = {{t1}} + {{ramp}} / 2
  let ta = tp + quiet
  let tb = ta + toggle
  let tend = tb + toggle
  let tl = ta - window
  let tz = tend - toggle / 2
  tran {{print_step}} $&tend 0 $&tmax

  * static currents over a settled stretch before the toggle and at the end
  meas tran idd avg i(vvdd) from=$&tl to=$&ta
  meas tran iddend avg i(vvdd) from=$&tz to=$&tend
{{pin_measures}}
  * charges of the first and the second edge of the toggling input, which start at ta and tb
  meas tran qdd1 integ i(vvdd) from=$&ta to=$&tb
  meas tran qdd2 integ i(vvdd) from=$&tb to=$&tend
{{output_measures}}
  * the toggling input between its own slew threshold crossings, numbered among the toggling points
  let kc = k - {{leakage_points}}
{{edge_measures}}
  echo "HT $&k stored=$&vst ta=$&ta tb=$&tb tend=$&tend idd=$&idd iddend=$&iddend qdd1=$&qdd1 qdd2=$&qdd2{{echo}}"
  destroy all
  let k = k + 1
end
.endc

.end
