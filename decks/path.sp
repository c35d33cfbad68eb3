* headtail path: {{launch}} into {{driver}} {{wire}} into {{capture_pin}} of {{capture}} at {{corner}}
* Each point sets the segment R and C of one wire length, primes both flops, launches a rising Q
* and then a falling one, and prints one tagged line with the crossings of both launches.

{{circuit}}

.control
set num_threads=1
* a trailing 0 keeps a one-point list a vector, which ngspice can index
compose pt_rseg values {{rsegs}} 0
compose pt_cseg values {{csegs}} 0
let npt = {{points}}
let k = 0
while k < npt
  let r = pt_rseg[k]
  let c = pt_cseg[k]
  alterparam rseg = $&r
  alterparam cseg = $&c
  reset

  * clock edges of the netlist
  let tr = {{clock_ramp}}
  let tp = {{t1}} + tr / 2
  let tl1 = tp + 3n
  let tl2 = tl1 + 3n
  let tstop = tl2 + {{settle}}
  tran {{print_step}} $&tstop 0 {{max_step}}

  * rising launch, every crossing in either direction from the start of the clock ramp
  let ta1 = tl1 - tr / 2
  let tb1 = tl2 - tr / 2
  meas tran state1 find v(lq) at=$&ta1
  meas tran clk1 when v(clk)={{vclk_delay}} cross=1 td=$&ta1
  meas tran q1 when v(q)={{vq_delay_1}} cross=1 td=$&ta1
  meas tran qlo1 when v(q)={{vq_lower_1}} cross=1 td=$&ta1
  meas tran qhi1 when v(q)={{vq_upper_1}} cross=1 td=$&ta1
  meas tran drv1 when v(drive)={{vdrive_delay_1}} cross=1 td=$&ta1
  meas tran drvlo1 when v(drive)={{vdrive_lower_1}} cross=1 td=$&ta1
  meas tran drvhi1 when v(drive)={{vdrive_upper_1}} cross=1 td=$&ta1
  meas tran pin1 when v(pin)={{vpin_delay_1}} cross=1 td=$&ta1
  meas tran pinlo1 when v(pin)={{vpin_lower_1}} cross=1 td=$&ta1
  meas tran pinhi1 when v(pin)={{vpin_upper_1}} cross=1 td=$&ta1
  let qafter1 = q1 + 1e-12
  let drvafter1 = drv1 + 1e-12
  let pinafter1 = pin1 + 1e-12
  meas tran qnext1 find v(q) at=$&qafter1
  meas tran drvnext1 find v(drive) at=$&drvafter1
  meas tran pinnext1 find v(pin) at=$&pinafter1
  meas tran pinend1 find v(pin) at=$&tb1

  * falling launch
  let ta2 = tl2 - tr / 2
  let tb2 = tstop - {{print_step}}
  meas tran state2 find v(lq) at=$&ta2
  meas tran clk2 when v(clk)={{vclk_delay}} cross=1 td=$&ta2
  meas tran q2 when v(q)={{vq_delay_2}} cross=1 td=$&ta2
  meas tran qlo2 when v(q)={{vq_lower_2}} cross=1 td=$&ta2
  meas tran qhi2 when v(q)={{vq_upper_2}} cross=1 td=$&ta2
  meas tran drv2 when v(drive)={{vdrive_delay_2}} cross=1 td=$&ta2
  meas tran drvlo2 when v(drive)={{vdrive_lower_2}} cross=1 td=$&ta2
  meas tran drvhi2 when v(drive)={{vdrive_upper_2}} cross=1 td=$&ta2
  meas tran pin2 when v(pin)={{vpin_delay_2}} cross=1 td=$&ta2
  meas tran pinlo2 when v(pin)={{vpin_lower_2}} cross=1 td=$&ta2
  meas tran pinhi2 when v(pin)={{vpin_upper_2}} cross=1 td=$&ta2
  let qafter2 = q2 + 1e-12
  let drvafter2 = drv2 + 1e-12
  let pinafter2 = pin2 + 1e-12
  meas tran qnext2 find v(q) at=$&qafter2
  meas tran drvnext2 find v(drive) at=$&drvafter2
  meas tran pinnext2 find v(pin) at=$&pinafter2
  meas tran pinend2 find v(pin) at=$&tb2

  * direction of each delay crossing, 1 rising and -1 falling, from the side of its threshold
  * the node is on 1 ps later, because ngspice's meas does not support deriv
  let qdir1 = 2 * (qnext1 gt {{vq_delay_1}}) - 1
  let drvdir1 = 2 * (drvnext1 gt {{vdrive_delay_1}}) - 1
  let pindir1 = 2 * (pinnext1 gt {{vpin_delay_1}}) - 1
  let qdir2 = 2 * (qnext2 gt {{vq_delay_2}}) - 1
  let drvdir2 = 2 * (drvnext2 gt {{vdrive_delay_2}}) - 1
  let pindir2 = 2 * (pinnext2 gt {{vpin_delay_2}}) - 1

  echo "HT $&k slew={{clock_slew}} segments={{segments}} rseg=$&r cseg=$&c ta1=$&ta1 tb1=$&tb1 state1=$&state1 clk1=$&clk1 q1=$&q1 qlo1=$&qlo1 qhi1=$&qhi1 drv1=$&drv1 drvlo1=$&drvlo1 drvhi1=$&drvhi1 pin1=$&pin1 pinlo1=$&pinlo1 pinhi1=$&pinhi1 qdir1=$&qdir1 drvdir1=$&drvdir1 pindir1=$&pindir1 pinend1=$&pinend1 ta2=$&ta2 tb2=$&tb2 state2=$&state2 clk2=$&clk2 q2=$&q2 qlo2=$&qlo2 qhi2=$&qhi2 drv2=$&drv2 drvlo2=$&drvlo2 drvhi2=$&drvhi2 pin2=$&pin2 pinlo2=$&pinlo2 pinhi2=$&pinhi2 qdir2=$&qdir2 drvdir2=$&drvdir2 pindir2=$&pindir2 pinend2=$&pinend2"
  destroy all
  let k = k + 1
end
.endc

.end
