* sg13g2_buf_8 through 1000 um of metal5 into A of sg13g2_buf_4: driver and wire delay and slew, tt 1.2 V 25 C
* The wire is a ladder of 50 sections, each 10.3 ohm in series and 1.7766 fF to ground at its far node.
* Run with ngspice -b in a folder that holds the kit's .spiceinit, with PDK and PDK_ROOT set.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options trtol=1 reltol=1e-4

.param vdd=1.2 slew=30p rsec={0.515*1000/50} csec={0.08883e-15*1000/50}
.param t1=100p t2=1.1n tramp={slew/0.6}

* wire sections
.subckt section near far
r1 near far {rsec}
c1 far 0 {csec}
.ends
.subckt five near far
x1 near m1 section
x2 m1 m2 section
x3 m2 m3 section
x4 m3 m4 section
x5 m4 far section
.ends

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tramp} {vdd} {t2} {vdd} {t2+tramp} 0)

* driver, wire, receiver and load
xdriver x in vdd vss sg13g2_buf_8
xw1 x w1 five
xw2 w1 w2 five
xw3 w2 w3 five
xw4 w3 w4 five
xw5 w4 w5 five
xw6 w5 w6 five
xw7 w6 w7 five
xw8 w7 w8 five
xw9 w8 w9 five
xw10 w9 a five
xreceiver out a vdd vss sg13g2_buf_4
cload out 0 4f

.control
set num_threads=1
tran 0.1p 2.1n 0 0.5p

* one line per driver output edge, figures in ps
let failed = 0
foreach dir rise fall
  * a failed meas leaves the -1 in place
  let tin = -1
  let x50 = -1
  let x20 = -1
  let x80 = -1
  let a50 = -1
  let a20 = -1
  let a80 = -1
  meas tran tin when v(in)=0.6 $dir=1
  meas tran x50 when v(x)=0.6 $dir=1
  meas tran x20 when v(x)=0.24 $dir=1
  meas tran x80 when v(x)=0.96 $dir=1
  meas tran a50 when v(a)=0.6 $dir=1
  meas tran a20 when v(a)=0.24 $dir=1
  meas tran a80 when v(a)=0.96 $dir=1
  let missing = (tin lt 0) + (x50 lt 0) + (x20 lt 0) + (x80 lt 0) + (a50 lt 0) + (a20 lt 0) + (a80 lt 0)
  if missing > 0
    echo "HT $dir FAIL $&missing measurements failed"
    let failed = failed + 1
  else
    let driver_delay = (x50 - tin) * 1e12
    let driver_slew = abs(x80 - x20) * 1e12
    let net_delay = (a50 - x50) * 1e12
    let receiver_slew = abs(a80 - a20) * 1e12
    echo "HT $dir driver_delay=$&driver_delay driver_slew=$&driver_slew net_delay=$&net_delay receiver_slew=$&receiver_slew"
  end
end
if failed > 0
  quit 1
end
.endc

.end
