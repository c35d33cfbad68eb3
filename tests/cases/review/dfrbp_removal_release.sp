* sg13g2_dfrbp_1 RESET_B released near CLK rising with D = 1: Q maximum, final value and crossing, tt 1.2 V 25 C
* RESET_B rises x after CLK's 50% crossing. The sweep gives the last release at which Q still rises with
* at most 10% extra clock-to-Q and the first at which Q stays at 0 and below 10% of VDD after the edge.
* Run with ngspice -b in a folder that holds the kit's .spiceinit, with PDK and PDK_ROOT set.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options trtol=1 reltol=1e-4

.param vdd=1.2 cslew=40p rslew=40p cload=5f
.param cr={cslew/0.6} rr={rslew/0.6}
.param tp1=0.5n tp2=1n tc=3.5n thigh=1n x=-2n
.param trel={tc+x}

* supplies and stimulus
* a priming CLK pulse with RESET_B low leaves Q at 0 before the edge under test
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 {vdd}
vclk clk 0 pwl(0 0 {tp1-cr/2} 0 {tp1+cr/2} {vdd} {tp2-cr/2} {vdd} {tp2+cr/2} 0
+ {tc-cr/2} 0 {tc+cr/2} {vdd} {tc+thigh-cr/2} {vdd} {tc+thigh+cr/2} 0)
vrst reset_b 0 pwl(0 0 {trel-rr/2} 0 {trel+rr/2} {vdd})

* cell and load
x1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cload q 0 {cload}

.control
set num_threads=1
let vhi = 1.2
let half = vhi / 2
let tenth = vhi / 10
let tc = 3.5e-9
let thigh = 1e-9
let cr = 40e-12 / 0.6

* point list
* mode 0 RESET_B released 2 ns before the edge, mode 1 RESET_B held low, mode 2 sweep in 5 ps steps
* and 2 ps steps from 160 ps to 70 ps before the edge, mode 3 one sweep point again at a 0.2 ps step
let pmode = vector(200)
let px = vector(200)
let pstep = vector(200)
let pmode[0] = 0
let px[0] = -2e-9
let pstep[0] = 1e-12
let pmode[1] = 1
let px[1] = 3e-9
let pstep[1] = 1e-12
let pmode[2] = 3
let px[2] = -105e-12
let pstep[2] = 0.2e-12
let n = 3
let x = -200e-12
while x < 100.5e-12
  let pmode[n] = 2
  let px[n] = x
  let pstep[n] = 1e-12
  let n = n + 1
  if x > -160.5e-12
    if x < -70.5e-12
      let x = x + 2e-12
    else
      let x = x + 5e-12
    end
  else
    let x = x + 5e-12
  end
end

let k = 0
while k < n
  let m = pmode[k]
  let xx = px[k]
  let st = pstep[k]
  alterparam x = $&xx
  alterparam tc = $&tc
  alterparam thigh = $&thigh
  reset
  let tstop = tc + thigh + 1e-9
  tran $&st $&tstop 0 $&st

  * Q from the edge's 50% crossing to the end
  let ws = tc - cr / 2
  let tend = tstop - 10e-12
  meas tran ck50 when v(clk)=$&half rise=2
  meas tran qbefore find v(q) at=$&ws
  meas tran qmax max v(q) from=$&ck50 to=$&tend
  meas tran qlast find v(q) at=$&tend
  let xm = xx
  if m <> 1
    meas tran r50 when v(reset_b)=$&half rise=1
    let xm = r50 - ck50
  end
  let quiet = 0
  if qmax < tenth
    if qlast < tenth
      let quiet = 1
    end
  end
  if qmax > half
    meas tran q50 when v(q)=$&half rise=1 td=$&ck50
    let ckq = q50 - ck50
    echo "HT $&k mode=$&m x=$&xm qbefore=$&qbefore qmax=$&qmax qlast=$&qlast quiet=$&quiet clk_to_q=$&ckq"
  else
    echo "HT $&k mode=$&m x=$&xm qbefore=$&qbefore qmax=$&qmax qlast=$&qlast quiet=$&quiet clk_to_q=none"
  end
  destroy all
  let k = k + 1
end
.endc

.end
