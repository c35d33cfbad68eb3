* sg13g2_slgcp_1 GATE falling near CLK rising: GCLK maximum and final value over the high phase, tt 1.2 V 25 C
* GATE falls x before CLK's 50% crossing. A point where GCLK passes 10% of VDD and is back at 0 when CLK
* falls is marked glitch=1, because a verdict from the final value alone would pass it.
* Run with ngspice -b in a folder that holds the kit's .spiceinit, with PDK and PDK_ROOT set.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options trtol=1 reltol=1e-4

.param vdd=1.2 cslew=40p gslew=40p cload=5f
.param cr={cslew/0.6} gr={gslew/0.6}
.param tp1=0.5n tp2=1n tc=3.5n thigh=1n x=2n
.param tg={tc-x}

* supplies and stimulus
* a priming CLK pulse with GATE high sets the latch to 1
vvdd vdd 0 {vdd}
vvss vss 0 0
vsce sce 0 0
vclk clk 0 pwl(0 0 {tp1-cr/2} 0 {tp1+cr/2} {vdd} {tp2-cr/2} {vdd} {tp2+cr/2} 0
+ {tc-cr/2} 0 {tc+cr/2} {vdd} {tc+thigh-cr/2} {vdd} {tc+thigh+cr/2} 0)
vgate gate 0 pwl(0 {vdd} {tg-gr/2} {vdd} {tg+gr/2} 0)

* cell and load
x1 gclk clk gate sce vdd vss sg13g2_slgcp_1
cload gclk 0 {cload}

.control
set num_threads=1
let vhi = 1.2
let half = vhi / 2
let tenth = vhi / 10
let tc = 3.5e-9
let thigh = 1e-9
let cr = 40e-12 / 0.6

* point list
* mode 0 GATE settled 2 ns before the edge, mode 1 GATE held high, mode 2 sweep in 2 ps steps and
* 0.1 ps steps from 92 ps to 90 ps, where GCLK changes from no pulse to a full one, mode 3 one sweep
* point again at a 0.2 ps step
let pmode = vector(200)
let px = vector(200)
let pstep = vector(200)
let pmode[0] = 0
let px[0] = 2e-9
let pstep[0] = 1e-12
let pmode[1] = 1
let px[1] = -3e-9
let pstep[1] = 1e-12
let pmode[2] = 3
let px[2] = 90e-12
let pstep[2] = 0.2e-12
let n = 3
let x = 100e-12
while x > -50.5e-12
  let pmode[n] = 2
  let px[n] = x
  let pstep[n] = 1e-12
  let n = n + 1
  if x < 92.05e-12
    if x > 90.05e-12
      let x = x - 0.1e-12
    else
      let x = x - 2e-12
    end
  else
    let x = x - 2e-12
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
  let tstop = tc + thigh + 0.6e-9
  tran $&st $&tstop 0 $&st

  * high phase of CLK, from the start of its rising ramp to the start of its falling ramp
  let ws = tc - cr / 2
  let we = tc + thigh - cr / 2
  meas tran ck50 when v(clk)=$&half rise=2
  meas tran gbefore find v(gclk) at=$&ws
  meas tran gmax max v(gclk) from=$&ws to=$&we
  meas tran gend find v(gclk) at=$&we
  let xm = xx
  if m <> 1
    meas tran g50 when v(gate)=$&half fall=1
    let xm = ck50 - g50
  end
  let glitch = 0
  if gmax > tenth
    if gend < tenth
      let glitch = 1
    end
  end
  if gmax > half
    meas tran r50 when v(gclk)=$&half rise=1 td=$&ws
    let ckg = r50 - ck50
    if gend < half
      meas tran f50 when v(gclk)=$&half fall=1 td=$&ws
      let width = f50 - r50
      echo "HT $&k mode=$&m x=$&xm gbefore=$&gbefore gmax=$&gmax gend=$&gend glitch=$&glitch clk_to_gclk=$&ckg width=$&width"
    else
      echo "HT $&k mode=$&m x=$&xm gbefore=$&gbefore gmax=$&gmax gend=$&gend glitch=$&glitch clk_to_gclk=$&ckg width=full"
    end
  else
    echo "HT $&k mode=$&m x=$&xm gbefore=$&gbefore gmax=$&gmax gend=$&gend glitch=$&glitch clk_to_gclk=none"
  end
  destroy all
  let k = k + 1
end
.endc

.end
