* sg13g2_dllrq_1 setup near the closing edge against GATE_N-to-Q and D-to-Q references, tt 1.2 V 25 C
* Prints GATE_N-to-Q with D settled, undisturbed D-to-Q for a 40 ps and a 300 ps D edge, and a sweep
* of the D arrival against GATE_N rising, for D rising (dir=0) and falling (dir=1).
* Run with ngspice -b in a folder that holds the kit's .spiceinit, with PDK and PDK_ROOT set.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options trtol=1 reltol=1e-4

.param vdd=1.2 dslew=40p gslew=40p cload=5f d0=0 d1=1.2
.param dr={dslew/0.6} gr={gslew/0.6}
.param tp1=0.3n tp2=0.8n tdata=2.8n topen=1.8n tclose=4.8n

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vrst reset_b 0 {vdd}
vgate gate_n 0 pwl(0 {vdd} {tp1-gr/2} {vdd} {tp1+gr/2} 0 {tp2-gr/2} 0 {tp2+gr/2} {vdd}
+ {topen-gr/2} {vdd} {topen+gr/2} 0 {tclose-gr/2} 0 {tclose+gr/2} {vdd})
vd d 0 pwl(0 {d0} {tdata-dr/2} {d0} {tdata+dr/2} {d1})

* cell and load
x1 q d gate_n reset_b vdd vss sg13g2_dllrq_1
cload q 0 {cload}

.control
set num_threads=1
let vhi = 1.2
let half = vhi / 2

* point list
* mode 0 GATE_N-to-Q with D settled 2 ns before the opening, mode 1 undisturbed D-to-Q,
* mode 2 sweep of D against the closing edge, mode 3 mode 0 again at a 0.2 ps step
let pmode = vector(800)
let pdir = vector(800)
let pslew = vector(800)
let pdata = vector(800)
let popen = vector(800)
let pclose = vector(800)
let pstep = vector(800)
let n = 0
let dir = 0
while dir < 2
  let j = 0
  while j < 2
    let sl = 40e-12
    if j > 0
      let sl = 300e-12
    end
    if j = 0
      let pmode[n] = 0
      let pdir[n] = dir
      let pslew[n] = sl
      let pdata[n] = 1.8e-9
      let popen[n] = 3.8e-9
      let pclose[n] = 4.8e-9
      let pstep[n] = 1e-12
      let n = n + 1
      if dir = 0
        let pmode[n] = 3
        let pdir[n] = dir
        let pslew[n] = sl
        let pdata[n] = 1.8e-9
        let popen[n] = 3.8e-9
        let pclose[n] = 4.8e-9
        let pstep[n] = 0.2e-12
        let n = n + 1
      end
    end
    let pmode[n] = 1
    let pdir[n] = dir
    let pslew[n] = sl
    let pdata[n] = 2.8e-9
    let popen[n] = 1.8e-9
    let pclose[n] = 4.8e-9
    let pstep[n] = 1e-12
    let n = n + 1
    * D 50% crossing s before GATE_N's, 5 ps steps around the opening and below 400 ps
    let s = 1.1e-9
    while s > -0.0605e-9
      let pmode[n] = 2
      let pdir[n] = dir
      let pslew[n] = sl
      let pdata[n] = 3.5e-9 - s
      let popen[n] = 2.5e-9
      let pclose[n] = 3.5e-9
      let pstep[n] = 1e-12
      let n = n + 1
      if s > 0.4001e-9
        if s < 0.9501e-9
          let s = s - 50e-12
        else
          let s = s - 5e-12
        end
      else
        let s = s - 5e-12
      end
    end
    let j = j + 1
  end
  let dir = dir + 1
end

let k = 0
while k < n
  let m = pmode[k]
  let dir = pdir[k]
  let sl = pslew[k]
  let td = pdata[k]
  let to = popen[k]
  let tc = pclose[k]
  let st = pstep[k]
  let v0 = 0
  let v1 = vhi
  if dir > 0
    let v0 = vhi
    let v1 = 0
  end
  alterparam dslew = $&sl
  alterparam d0 = $&v0
  alterparam d1 = $&v1
  alterparam tdata = $&td
  alterparam topen = $&to
  alterparam tclose = $&tc
  reset
  let tstop = tc + 1.5e-9
  tran $&st $&tstop 0 $&st

  * edges of the stimulus
  meas tran d50 when v(d)=$&half cross=1
  meas tran open50 when v(gate_n)=$&half fall=2
  meas tran close50 when v(gate_n)=$&half rise=2

  * Q toward the new value, from before the first of D and the opening
  let dr = sl / 0.6
  let tstart = td - dr / 2
  if to - 20e-12 < tstart
    let tstart = to - 60e-12
  end
  let qq = v(q)
  if dir > 0
    let qq = vhi - v(q)
  end
  let tend = tstop - 10e-12
  meas tran qbefore find qq at=$&tstart
  meas tran qext max qq from=$&tstart to=$&tend
  meas tran qlast find qq at=$&tend
  let held = 0
  if qlast > 0.9 * vhi
    let held = 1
  end
  let setup = close50 - d50
  if qext > half
    meas tran q50 when qq=$&half cross=1 td=$&tstart
    let dq = q50 - d50
    let oq = q50 - open50
    let cq = q50 - close50
    echo "HT $&k mode=$&m dir=$&dir dslew=$&sl setup=$&setup qbefore=$&qbefore qext=$&qext qlast=$&qlast held=$&held q50=$&q50 d_to_q=$&dq open_to_q=$&oq close_to_q=$&cq"
  else
    echo "HT $&k mode=$&m dir=$&dir dslew=$&sl setup=$&setup qbefore=$&qbefore qext=$&qext qlast=$&qlast held=$&held q50=none"
  end
  destroy all
  let k = k + 1
end
.endc

.end
