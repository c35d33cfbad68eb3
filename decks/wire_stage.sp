* headtail wire stage: {{driver}} through {{segments}} pi segments of {{family}} into {{receiver_pin}} of {{receiver}} at {{corner}}
* Each point sets the segment R and C of one wire length, moves the driver input up and then down,
* and prints one tagged line with the crossings at the driver output and the receiver pin. The input
* edge is {{edge_name}}, stretched so that its 20% to 80% time is the point's slew, as in the
* combinational sweep.

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}
* the truncation and tolerance of decks/comb_sweep.sp, so stage and cell figures agree
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} slew={{first_slew}} rseg={{first_rseg}} cseg={{first_cseg}}
.param t1={{t1}} settle={{settle}}
.param tedge={slew*{{edge_length}}} t2={t1+tedge+settle}

* one pi segment: series resistance with half the segment capacitance at either end
.subckt wire_segment near far
rseries near far {rseg}
cnear near 0 {cseg/2}
cfar far 0 {cseg/2}
.ends

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0
+ {{edge_rise}}
+ {{edge_fall}})

* driver, wire and receiver
{{driver_instance}}
{{ladder}}
{{receiver_instance}}
* the receiver's output carries the smallest load of the grid, where its pin capacitance is measured
cload rout 0 {{receiver_load}}

.control
set num_threads=1
* a trailing 0 keeps a one-point list a vector, which ngspice can index
compose pt_slew values {{slews}} 0
compose pt_rseg values {{rsegs}} 0
compose pt_cseg values {{csegs}} 0
let npt = {{points}}
let k = 0
while k < npt
  let s = pt_slew[k]
  let r = pt_rseg[k]
  let c = pt_cseg[k]
  alterparam slew = $&s
  alterparam rseg = $&r
  alterparam cseg = $&c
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
  let tlast = tstop - {{print_step}}

  * first edge, input rising; output crossings in either direction, judged afterwards
  meas tran in1 when v(in)={{vin_delay_rise}} cross=1 td=$&t1
  meas tran drv1 when v(drive)={{vdrive_delay_1}} cross=1 td=$&t1
  meas tran drvlo1 when v(drive)={{vdrive_lower_1}} cross=1 td=$&t1
  meas tran drvhi1 when v(drive)={{vdrive_upper_1}} cross=1 td=$&t1
  meas tran pin1 when v(pin)={{vpin_delay_1}} cross=1 td=$&t1
  meas tran pinlo1 when v(pin)={{vpin_lower_1}} cross=1 td=$&t1
  meas tran pinhi1 when v(pin)={{vpin_upper_1}} cross=1 td=$&t1
  let drvafter1 = drv1 + 1e-12
  let pinafter1 = pin1 + 1e-12
  meas tran drvnext1 find v(drive) at=$&drvafter1
  meas tran pinnext1 find v(pin) at=$&pinafter1
  meas tran pinend1 find v(pin) at=$&t2

  * second edge, input falling
  meas tran in2 when v(in)={{vin_delay_fall}} cross=1 td=$&t2
  meas tran drv2 when v(drive)={{vdrive_delay_2}} cross=1 td=$&t2
  meas tran drvlo2 when v(drive)={{vdrive_lower_2}} cross=1 td=$&t2
  meas tran drvhi2 when v(drive)={{vdrive_upper_2}} cross=1 td=$&t2
  meas tran pin2 when v(pin)={{vpin_delay_2}} cross=1 td=$&t2
  meas tran pinlo2 when v(pin)={{vpin_lower_2}} cross=1 td=$&t2
  meas tran pinhi2 when v(pin)={{vpin_upper_2}} cross=1 td=$&t2
  let drvafter2 = drv2 + 1e-12
  let pinafter2 = pin2 + 1e-12
  meas tran drvnext2 find v(drive) at=$&drvafter2
  meas tran pinnext2 find v(pin) at=$&pinafter2
  meas tran pinend2 find v(pin) at=$&tlast

  * direction of each delay crossing, 1 rising and -1 falling, from the side of its threshold
  * the node is on 1 ps later, because ngspice's meas does not support deriv
  let drvdir1 = 2 * (drvnext1 gt {{vdrive_delay_1}}) - 1
  let pindir1 = 2 * (pinnext1 gt {{vpin_delay_1}}) - 1
  let drvdir2 = 2 * (drvnext2 gt {{vdrive_delay_2}}) - 1
  let pindir2 = 2 * (pinnext2 gt {{vpin_delay_2}}) - 1

  echo "HT $&k slew=$&s rseg=$&r cseg=$&c t1=$&t1 t2=$&t2 tstop=$&tlast in1=$&in1 drv1=$&drv1 drvlo1=$&drvlo1 drvhi1=$&drvhi1 pin1=$&pin1 pinlo1=$&pinlo1 pinhi1=$&pinhi1 drvdir1=$&drvdir1 pindir1=$&pindir1 pinend1=$&pinend1 in2=$&in2 drv2=$&drv2 drvlo2=$&drvlo2 drvhi2=$&drvhi2 pin2=$&pin2 pinlo2=$&pinlo2 pinhi2=$&pinhi2 drvdir2=$&drvdir2 pindir2=$&pindir2 pinend2=$&pinend2"
  destroy all
  let k = k + 1
end
.endc

.end
