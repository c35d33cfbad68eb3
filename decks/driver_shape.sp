* headtail driver shape: {{launch}} {{output}} into {{receiver_pin}} of {{receiver}} at {{corner}}
* The flop is primed with D at 0, launches a rising Q and then a falling one, and Q is sampled over
* each transition on a uniform window. The receiver's output drives a fixed capacitor.

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}
* the truncation and tolerance of decks/comb_sweep.sp
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} tr={{clock_ramp}} dr={{data_ramp}} high={{high}} cload={{load}}
* clock edges by their 50% points: the priming edge with D low, D rising 1 ns later, the rising
* launch 2 ns after that, D falling 1 ns after it and the falling launch 3 ns after the rising one
.param t1={{t1}}
.param tp={t1+tr/2} td1={tp+1n} tl1={tp+3n} td2={tl1+1n} tl2={tl1+3n}

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0
+ {tp-tr/2} 0 {tp+tr/2} {vdd} {tp+tr/2+high} {vdd} {tp+1.5*tr+high} 0
+ {tl1-tr/2} 0 {tl1+tr/2} {vdd} {tl1+tr/2+high} {vdd} {tl1+1.5*tr+high} 0
+ {tl2-tr/2} 0 {tl2+tr/2} {vdd} {tl2+tr/2+high} {vdd} {tl2+1.5*tr+high} 0)
vd d 0 pwl(0 0 {td1-dr/2} 0 {td1+dr/2} {vdd} {td2-dr/2} {vdd} {td2+dr/2} 0)

* flop, receiver and load
{{launch_instance}}
{{receiver_instance}}
cload out 0 {cload}

.control
set num_threads=1
let tr = {{clock_ramp}}
let tp = {{t1}} + tr / 2
let tl1 = tp + 3n
let tl2 = tl1 + 3n
let tstop = tl2 + {{settle}}
tran {{print_step}} $&tstop 0 {{max_step}}

* state before each launch and the crossings of Q from the start of its clock ramp
let ta1 = tl1 - tr / 2
let ta2 = tl2 - tr / 2
meas tran state1 find v(q) at=$&ta1
meas tran state2 find v(q) at=$&ta2
meas tran q1 when v(q)={{vq_delay}} rise=1 td=$&ta1
meas tran lo1 when v(q)={{vq_lower_1}} rise=1 td=$&ta1
meas tran hi1 when v(q)={{vq_upper_1}} rise=1 td=$&ta1
meas tran end1 when v(q)={{vq_settled_1}} rise=1 td=$&q1
meas tran q2 when v(q)={{vq_delay}} fall=1 td=$&ta2
meas tran lo2 when v(q)={{vq_lower_2}} fall=1 td=$&ta2
meas tran hi2 when v(q)={{vq_upper_2}} fall=1 td=$&ta2
meas tran end2 when v(q)={{vq_settled_2}} fall=1 td=$&q2

* Q on a uniform window from a few 20% to 80% times before its lower slew crossing, but not before
* the launch edge, to where it has settled. The window must hold the last time Q is on its rail,
* after the kick that the clock edge couples into it.
let nwave = {{wave_samples}}
let e = 1
while e <= 2
  if e eq 1
    let ta = ta1
    let tfirst = lo1
    let tspan = hi1 - lo1
    let tlast = end1
  else
    let ta = ta2
    let tfirst = lo2
    let tspan = hi2 - lo2
    let tlast = end2
  end
  let wbegin = tfirst - {{lead_spans}} * tspan
  if wbegin < ta
    let wbegin = ta
  end
  let wstep = (tlast - wbegin) / (nwave - 1)
  let j = 0
  while j < nwave
    let tw = wbegin + j * wstep
    meas tran wv find v(q) at=$&tw
    echo "HW sample 0 $&e $&j t=$&tw v=$&wv"
    let j = j + 1
  end
  let e = e + 1
end

echo "HT 0 ta1=$&ta1 state1=$&state1 q1=$&q1 lo1=$&lo1 hi1=$&hi1 end1=$&end1 ta2=$&ta2 state2=$&state2 q2=$&q2 lo2=$&lo2 hi2=$&hi2 end2=$&end2"
.endc

.end
