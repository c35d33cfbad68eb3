* headtail combinational sweep: {{cell}} {{related}} to {{output}} at {{corner}}
* Each point moves the related input up and then down and prints one tagged line, and, where
* the sweep asks for them, the output voltage sampled over each transition. The input edge is
* {{edge_name}}, stretched so that its 20% to 80% time is the point's slew.

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}
* tighter truncation and relative tolerance, so the 20% and 80% crossings of fast edges
* move by less than 0.5 ps between the maximum step and the 1 ps check step
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} slew={{first_slew}} cload={{first_load}}
.param t1={{t1}} settle={{settle}}
.param tedge={slew*{{edge_length}}} t2={t1+tedge+settle}

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0
+ {{edge_rise}}
+ {{edge_fall}})
{{side_sources}}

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

  * maximum step: a tenth of a ramp with this slew, at most the step limit
  let tmax = s / 0.6 / 10
  if tmax > {{step_limit}}
    let tmax = {{step_limit}}
  end
  let tr = s * {{edge_length}}
  let t1 = {{t1}}
  let t2 = t1 + tr + {{settle}}
  let tstop = t2 + tr + {{settle}}
  tran {{print_step}} $&tstop 0 $&tmax

  * first edge, input rising
  meas tran in1 when v(in)={{vin_delay_rise}} cross=1
  meas tran out1 when v(out)={{vout_delay_1}} cross=1
  meas tran lo1 when v(out)={{vout_lower_1}} cross=1
  meas tran hi1 when v(out)={{vout_upper_1}} cross=1
  meas tran vbegin find v(out) at=$&t1
  meas tran vend1 find v(out) at=$&t2
  meas tran qdd1 integ i(vvdd) from=$&t1 to=$&t2
  meas tran qin1 integ i(vin) from=$&t1 to=$&t2
  * static currents as averages over a settled stretch, because the trapezoidal rule leaves
  * the supply current ringing from step to step after an edge
  let tsettled1 = t2 - {{settle}} / 3
  meas tran idd0 avg i(vvdd) from=0 to=$&t1
  meas tran idd1 avg i(vvdd) from=$&tsettled1 to=$&t2
  * pin charge below and above the delay threshold, for the receiver model
  let tramp1 = t1 + tr
  meas tran qlo1 integ i(vin) from=$&t1 to=$&in1
  meas tran qhi1 integ i(vin) from=$&in1 to=$&tramp1
  * Pin charge between the pin's own slew threshold crossings, for the pin capacitance. It is read
  * from the running trapezoidal integral of the source current, because meas integ applies
  * Simpson's rule, which weights the step-to-step ringing of that current unevenly.
  let qpin = integ(i(vin))
  meas tran inlo1 when v(in)={{vin_lower_rise}} cross=1
  meas tran inhi1 when v(in)={{vin_upper_rise}} cross=1
  meas tran qinlo1 find qpin at=$&inlo1
  meas tran qinhi1 find qpin at=$&inhi1
  let qslew1 = qinhi1 - qinlo1

  * second edge, input falling
  meas tran in2 when v(in)={{vin_delay_fall}} cross=1 td=$&t2
  meas tran out2 when v(out)={{vout_delay_2}} cross=1 td=$&t2
  meas tran lo2 when v(out)={{vout_lower_2}} cross=1 td=$&t2
  meas tran hi2 when v(out)={{vout_upper_2}} cross=1 td=$&t2
  let tlast = tstop - {{print_step}}
  meas tran vend2 find v(out) at=$&tlast
  meas tran qdd2 integ i(vvdd) from=$&t2 to=$&tlast
  meas tran qin2 integ i(vin) from=$&t2 to=$&tlast
  let tsettled2 = tlast - {{settle}} / 3
  meas tran idd2 avg i(vvdd) from=$&tsettled2 to=$&tlast
  let tramp2 = t2 + tr
  meas tran qlo2 integ i(vin) from=$&t2 to=$&in2
  meas tran qhi2 integ i(vin) from=$&in2 to=$&tramp2
  meas tran inhi2 when v(in)={{vin_upper_fall}} cross=1 td=$&t2
  meas tran inlo2 when v(in)={{vin_lower_fall}} cross=1 td=$&t2
  meas tran qinhi2 find qpin at=$&inhi2
  meas tran qinlo2 find qpin at=$&inlo2
  let qslew2 = qinlo2 - qinhi2

  * output voltage over each transition, on a uniform window from before the output can leave
  * its rail to where it has settled; the load current is C dv/dt of these samples, because the
  * capacitor's branch current rings from step to step under the trapezoidal rule
  let nwave = {{wave_samples}}
  let e = 1
  while e <= 2
    if nwave < 2
      break
    end
    if e eq 1
      let tw0 = t1
      let tout = out1
      let tfirst = lo1
      let tspan = abs(hi1 - lo1)
      let vsettled = {{vout_settled_1}}
    else
      let tw0 = t2
      let tout = out2
      let tfirst = lo2
      let tspan = abs(hi2 - lo2)
      let vsettled = {{vout_settled_2}}
    end
    if tfirst > tout
      let tfirst = tfirst - tspan
    end
    meas tran tsettled when v(out)=$&vsettled cross=1 td=$&tout
    let wbegin = tfirst - 3 * tspan
    if wbegin < tw0
      let wbegin = tw0
    end
    let wstep = (tsettled - wbegin) / (nwave - 1)
    let j = 0
    while j < nwave
      let tw = wbegin + j * wstep
      meas tran wv find v(out) at=$&tw
      let trel = tw - tw0
      echo "HW sample $&k $&e $&j t=$&trel v=$&wv"
      let j = j + 1
    end
    let e = e + 1
  end

  echo "HT $&k slew=$&s load=$&c t1=$&t1 t2=$&t2 tstop=$&tlast in1=$&in1 out1=$&out1 lo1=$&lo1 hi1=$&hi1 vbegin=$&vbegin vend1=$&vend1 qdd1=$&qdd1 qin1=$&qin1 idd0=$&idd0 idd1=$&idd1 in2=$&in2 out2=$&out2 lo2=$&lo2 hi2=$&hi2 vend2=$&vend2 qdd2=$&qdd2 qin2=$&qin2 idd2=$&idd2 qlo1=$&qlo1 qhi1=$&qhi1 qlo2=$&qlo2 qhi2=$&qhi2 inlo1=$&inlo1 inhi1=$&inhi1 qslew1=$&qslew1 inhi2=$&inhi2 inlo2=$&inlo2 qslew2=$&qslew2"
  destroy all
  let k = k + 1
end
.endc

.end
