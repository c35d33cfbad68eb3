* sg13g2_buf_4 and sg13g2_buf_8 driver stage with a ramp input and with the sg13g2_dfrbp_1 Q shape, tt 1.2 V 25 C
* Each buffer is driven by a ramp (r), the mean shape of the plans' [input_edge] (m) and the rising or
* falling shape alone (o), at the Q slews that decks/path.sp measured on the CI twins (loads c and d)
* and on the 250 um CI paths (loads t and w). Load c is 1.72 fF, the capacitance of D; d is D of
* sg13g2_dfrbp_1 with CLK high; t is the 250 um wire's capacitance plus 1.72 fF; w is the 250 um
* ladder of 50 pi segments into D (metal5 for sg13g2_buf_4, lowcap for sg13g2_buf_8). Each line gives
* the input's 20% to 80% time, and the times from the input's 50% crossing to the capture pin's
* (stage) and to the driver output's (driver), with the capture pin's slew, in ps.
* Run with ngspice -b in a folder that holds the kit's .spiceinit, with PDK and PDK_ROOT set.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options trtol=1 reltol=1e-4

.param vdd=1.2 t1=0.1n t2=1.6n

* straight ramp, rising at t1 and falling at t2, with 20% to 80% times sr and sf
.subckt ramp_edge out sr=20p sf=20p
vedge out 0 pwl(0 0 {t1+0.0000*sr} {0*vdd} {t1+1.6667*sr} {1*vdd}
+ {t2+0.0000*sf} {1*vdd} {t2+1.6667*sf} {0*vdd})
.ends

* mean shape of the two edges of Q
.subckt mean_edge out sr=20p sf=20p
vedge out 0 pwl(0 0 {t1+0.0000*sr} {0*vdd} {t1+0.0860*sr} {0.02*vdd}
+ {t1+0.1853*sr} {0.05*vdd} {t1+0.3144*sr} {0.1*vdd} {t1+0.4209*sr} {0.15*vdd} {t1+0.5148*sr} {0.2*vdd}
+ {t1+0.6827*sr} {0.3*vdd} {t1+0.8396*sr} {0.4*vdd} {t1+0.9943*sr} {0.5*vdd} {t1+1.1518*sr} {0.6*vdd}
+ {t1+1.3188*sr} {0.7*vdd} {t1+1.5148*sr} {0.8*vdd} {t1+1.6461*sr} {0.85*vdd} {t1+1.8408*sr} {0.9*vdd}
+ {t1+2.0457*sr} {0.93*vdd} {t1+2.3132*sr} {0.95*vdd} {t1+2.9090*sr} {0.97*vdd} {t1+3.2971*sr} {0.98*vdd}
+ {t1+4.3965*sr} {1*vdd} {t2+0.0000*sf} {1*vdd} {t2+0.0860*sf} {0.98*vdd} {t2+0.1853*sf} {0.95*vdd}
+ {t2+0.3144*sf} {0.9*vdd} {t2+0.4209*sf} {0.85*vdd} {t2+0.5148*sf} {0.8*vdd} {t2+0.6827*sf} {0.7*vdd}
+ {t2+0.8396*sf} {0.6*vdd} {t2+0.9943*sf} {0.5*vdd} {t2+1.1518*sf} {0.4*vdd} {t2+1.3188*sf} {0.3*vdd}
+ {t2+1.5148*sf} {0.2*vdd} {t2+1.6461*sf} {0.15*vdd} {t2+1.8408*sf} {0.1*vdd} {t2+2.0457*sf} {0.07*vdd}
+ {t2+2.3132*sf} {0.05*vdd} {t2+2.9090*sf} {0.03*vdd} {t2+3.2971*sf} {0.02*vdd} {t2+4.3965*sf} {0*vdd})
.ends

* shape of the rising edge of Q rising, of the falling edge falling
.subckt own_edge out sr=20p sf=20p
vedge out 0 pwl(0 0 {t1+0.0000*sr} {0*vdd} {t1+0.1033*sr} {0.02*vdd}
+ {t1+0.2158*sr} {0.05*vdd} {t1+0.3558*sr} {0.1*vdd} {t1+0.4676*sr} {0.15*vdd} {t1+0.5641*sr} {0.2*vdd}
+ {t1+0.7331*sr} {0.3*vdd} {t1+0.8866*sr} {0.4*vdd} {t1+1.0373*sr} {0.5*vdd} {t1+1.1926*sr} {0.6*vdd}
+ {t1+1.3610*sr} {0.7*vdd} {t1+1.5641*sr} {0.8*vdd} {t1+1.7068*sr} {0.85*vdd} {t1+1.9280*sr} {0.9*vdd}
+ {t1+2.1746*sr} {0.93*vdd} {t1+2.5111*sr} {0.95*vdd} {t1+3.1707*sr} {0.97*vdd} {t1+3.5097*sr} {0.98*vdd}
+ {t1+5.2355*sr} {1*vdd} {t2+0.0000*sf} {1*vdd} {t2+0.0687*sf} {0.98*vdd} {t2+0.1548*sf} {0.95*vdd}
+ {t2+0.2729*sf} {0.9*vdd} {t2+0.3742*sf} {0.85*vdd} {t2+0.4655*sf} {0.8*vdd} {t2+0.6323*sf} {0.7*vdd}
+ {t2+0.7926*sf} {0.6*vdd} {t2+0.9513*sf} {0.5*vdd} {t2+1.1111*sf} {0.4*vdd} {t2+1.2766*sf} {0.3*vdd}
+ {t2+1.4655*sf} {0.2*vdd} {t2+1.5854*sf} {0.15*vdd} {t2+1.7537*sf} {0.1*vdd} {t2+1.9169*sf} {0.07*vdd}
+ {t2+2.1152*sf} {0.05*vdd} {t2+2.6473*sf} {0.03*vdd} {t2+3.0846*sf} {0.02*vdd} {t2+3.5575*sf} {0*vdd})
.ends

* one pi segment, and a ladder of 50
.subckt pi_segment near far r=1 c=1f
rseries near far {r}
cnear near 0 {c/2}
cfar far 0 {c/2}
.ends

.subckt ladder near far rseg=1 cseg=1f
xs1 near n1 pi_segment r={rseg} c={cseg}
xs2 n1 n2 pi_segment r={rseg} c={cseg}
xs3 n2 n3 pi_segment r={rseg} c={cseg}
xs4 n3 n4 pi_segment r={rseg} c={cseg}
xs5 n4 n5 pi_segment r={rseg} c={cseg}
xs6 n5 n6 pi_segment r={rseg} c={cseg}
xs7 n6 n7 pi_segment r={rseg} c={cseg}
xs8 n7 n8 pi_segment r={rseg} c={cseg}
xs9 n8 n9 pi_segment r={rseg} c={cseg}
xs10 n9 n10 pi_segment r={rseg} c={cseg}
xs11 n10 n11 pi_segment r={rseg} c={cseg}
xs12 n11 n12 pi_segment r={rseg} c={cseg}
xs13 n12 n13 pi_segment r={rseg} c={cseg}
xs14 n13 n14 pi_segment r={rseg} c={cseg}
xs15 n14 n15 pi_segment r={rseg} c={cseg}
xs16 n15 n16 pi_segment r={rseg} c={cseg}
xs17 n16 n17 pi_segment r={rseg} c={cseg}
xs18 n17 n18 pi_segment r={rseg} c={cseg}
xs19 n18 n19 pi_segment r={rseg} c={cseg}
xs20 n19 n20 pi_segment r={rseg} c={cseg}
xs21 n20 n21 pi_segment r={rseg} c={cseg}
xs22 n21 n22 pi_segment r={rseg} c={cseg}
xs23 n22 n23 pi_segment r={rseg} c={cseg}
xs24 n23 n24 pi_segment r={rseg} c={cseg}
xs25 n24 n25 pi_segment r={rseg} c={cseg}
xs26 n25 n26 pi_segment r={rseg} c={cseg}
xs27 n26 n27 pi_segment r={rseg} c={cseg}
xs28 n27 n28 pi_segment r={rseg} c={cseg}
xs29 n28 n29 pi_segment r={rseg} c={cseg}
xs30 n29 n30 pi_segment r={rseg} c={cseg}
xs31 n30 n31 pi_segment r={rseg} c={cseg}
xs32 n31 n32 pi_segment r={rseg} c={cseg}
xs33 n32 n33 pi_segment r={rseg} c={cseg}
xs34 n33 n34 pi_segment r={rseg} c={cseg}
xs35 n34 n35 pi_segment r={rseg} c={cseg}
xs36 n35 n36 pi_segment r={rseg} c={cseg}
xs37 n36 n37 pi_segment r={rseg} c={cseg}
xs38 n37 n38 pi_segment r={rseg} c={cseg}
xs39 n38 n39 pi_segment r={rseg} c={cseg}
xs40 n39 n40 pi_segment r={rseg} c={cseg}
xs41 n40 n41 pi_segment r={rseg} c={cseg}
xs42 n41 n42 pi_segment r={rseg} c={cseg}
xs43 n42 n43 pi_segment r={rseg} c={cseg}
xs44 n43 n44 pi_segment r={rseg} c={cseg}
xs45 n44 n45 pi_segment r={rseg} c={cseg}
xs46 n45 n46 pi_segment r={rseg} c={cseg}
xs47 n46 n47 pi_segment r={rseg} c={cseg}
xs48 n47 n48 pi_segment r={rseg} c={cseg}
xs49 n48 n49 pi_segment r={rseg} c={cseg}
xs50 n49 far pi_segment r={rseg} c={cseg}
.ends

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* sg13g2_buf_4, named by driver, input and load
xe4rc in4rc ramp_edge sr=27.02p sf=21.91p
xb4rc drv4rc in4rc vdd vss sg13g2_buf_4
c4rc drv4rc 0 1.72f
vz4rc drv4rc pin4rc 0
xe4rd in4rd ramp_edge sr=27.02p sf=21.91p
xb4rd drv4rd in4rd vdd vss sg13g2_buf_4
vz4rd drv4rd pin4rd 0
xc4rd cq4rd cqn4rd vdd pin4rd vdd vdd vss sg13g2_dfrbp_1
xe4rt in4rt ramp_edge sr=27.00p sf=21.87p
xb4rt drv4rt in4rt vdd vss sg13g2_buf_4
c4rt drv4rt 0 23.93f
vz4rt drv4rt pin4rt 0
xe4rw in4rw ramp_edge sr=27.00p sf=21.87p
xb4rw drv4rw in4rw vdd vss sg13g2_buf_4
xw4rw drv4rw pin4rw ladder rseg=2.575 cseg=0.44415f
xc4rw cq4rw cqn4rw vdd pin4rw vdd vdd vss sg13g2_dfrbp_1
xe4mc in4mc mean_edge sr=27.02p sf=21.91p
xb4mc drv4mc in4mc vdd vss sg13g2_buf_4
c4mc drv4mc 0 1.72f
vz4mc drv4mc pin4mc 0
xe4md in4md mean_edge sr=27.02p sf=21.91p
xb4md drv4md in4md vdd vss sg13g2_buf_4
vz4md drv4md pin4md 0
xc4md cq4md cqn4md vdd pin4md vdd vdd vss sg13g2_dfrbp_1
xe4mt in4mt mean_edge sr=27.00p sf=21.87p
xb4mt drv4mt in4mt vdd vss sg13g2_buf_4
c4mt drv4mt 0 23.93f
vz4mt drv4mt pin4mt 0
xe4mw in4mw mean_edge sr=27.00p sf=21.87p
xb4mw drv4mw in4mw vdd vss sg13g2_buf_4
xw4mw drv4mw pin4mw ladder rseg=2.575 cseg=0.44415f
xc4mw cq4mw cqn4mw vdd pin4mw vdd vdd vss sg13g2_dfrbp_1
xe4oc in4oc own_edge sr=27.02p sf=21.91p
xb4oc drv4oc in4oc vdd vss sg13g2_buf_4
c4oc drv4oc 0 1.72f
vz4oc drv4oc pin4oc 0
xe4od in4od own_edge sr=27.02p sf=21.91p
xb4od drv4od in4od vdd vss sg13g2_buf_4
vz4od drv4od pin4od 0
xc4od cq4od cqn4od vdd pin4od vdd vdd vss sg13g2_dfrbp_1
xe4ot in4ot own_edge sr=27.00p sf=21.87p
xb4ot drv4ot in4ot vdd vss sg13g2_buf_4
c4ot drv4ot 0 23.93f
vz4ot drv4ot pin4ot 0
xe4ow in4ow own_edge sr=27.00p sf=21.87p
xb4ow drv4ow in4ow vdd vss sg13g2_buf_4
xw4ow drv4ow pin4ow ladder rseg=2.575 cseg=0.44415f
xc4ow cq4ow cqn4ow vdd pin4ow vdd vdd vss sg13g2_dfrbp_1
* sg13g2_buf_8, named by driver, input and load
xe8rc in8rc ramp_edge sr=44.27p sf=33.22p
xb8rc drv8rc in8rc vdd vss sg13g2_buf_8
c8rc drv8rc 0 1.72f
vz8rc drv8rc pin8rc 0
xe8rd in8rd ramp_edge sr=44.27p sf=33.22p
xb8rd drv8rd in8rd vdd vss sg13g2_buf_8
vz8rd drv8rd pin8rd 0
xc8rd cq8rd cqn8rd vdd pin8rd vdd vdd vss sg13g2_dfrbp_1
xe8rt in8rt ramp_edge sr=44.26p sf=33.21p
xb8rt drv8rt in8rt vdd vss sg13g2_buf_8
c8rt drv8rt 0 9.65f
vz8rt drv8rt pin8rt 0
xe8rw in8rw ramp_edge sr=44.26p sf=33.21p
xb8rw drv8rw in8rw vdd vss sg13g2_buf_8
xw8rw drv8rw pin8rw ladder rseg=7.21 cseg=0.1586f
xc8rw cq8rw cqn8rw vdd pin8rw vdd vdd vss sg13g2_dfrbp_1
xe8mc in8mc mean_edge sr=44.27p sf=33.22p
xb8mc drv8mc in8mc vdd vss sg13g2_buf_8
c8mc drv8mc 0 1.72f
vz8mc drv8mc pin8mc 0
xe8md in8md mean_edge sr=44.27p sf=33.22p
xb8md drv8md in8md vdd vss sg13g2_buf_8
vz8md drv8md pin8md 0
xc8md cq8md cqn8md vdd pin8md vdd vdd vss sg13g2_dfrbp_1
xe8mt in8mt mean_edge sr=44.26p sf=33.21p
xb8mt drv8mt in8mt vdd vss sg13g2_buf_8
c8mt drv8mt 0 9.65f
vz8mt drv8mt pin8mt 0
xe8mw in8mw mean_edge sr=44.26p sf=33.21p
xb8mw drv8mw in8mw vdd vss sg13g2_buf_8
xw8mw drv8mw pin8mw ladder rseg=7.21 cseg=0.1586f
xc8mw cq8mw cqn8mw vdd pin8mw vdd vdd vss sg13g2_dfrbp_1
xe8oc in8oc own_edge sr=44.27p sf=33.22p
xb8oc drv8oc in8oc vdd vss sg13g2_buf_8
c8oc drv8oc 0 1.72f
vz8oc drv8oc pin8oc 0
xe8od in8od own_edge sr=44.27p sf=33.22p
xb8od drv8od in8od vdd vss sg13g2_buf_8
vz8od drv8od pin8od 0
xc8od cq8od cqn8od vdd pin8od vdd vdd vss sg13g2_dfrbp_1
xe8ot in8ot own_edge sr=44.26p sf=33.21p
xb8ot drv8ot in8ot vdd vss sg13g2_buf_8
c8ot drv8ot 0 9.65f
vz8ot drv8ot pin8ot 0
xe8ow in8ow own_edge sr=44.26p sf=33.21p
xb8ow drv8ow in8ow vdd vss sg13g2_buf_8
xw8ow drv8ow pin8ow ladder rseg=7.21 cseg=0.1586f
xc8ow cq8ow cqn8ow vdd pin8ow vdd vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
tran 0.1p 3n 0 1p
foreach c 4rc 4rd 4rt 4rw 4mc 4md 4mt 4mw 4oc 4od 4ot 4ow 8rc 8rd 8rt 8rw 8mc 8md 8mt 8mw 8oc 8od 8ot 8ow
  meas tran ir when v(in$c)=0.6 rise=1
  meas tran ilr when v(in$c)=0.24 rise=1
  meas tran ihr when v(in$c)=0.96 rise=1
  meas tran dr when v(drv$c)=0.6 rise=1
  meas tran pr when v(pin$c)=0.6 rise=1
  meas tran plr when v(pin$c)=0.24 rise=1
  meas tran phr when v(pin$c)=0.96 rise=1
  meas tran if when v(in$c)=0.6 fall=1
  meas tran ilf when v(in$c)=0.96 fall=1
  meas tran ihf when v(in$c)=0.24 fall=1
  meas tran df when v(drv$c)=0.6 fall=1
  meas tran pf when v(pin$c)=0.6 fall=1
  meas tran plf when v(pin$c)=0.96 fall=1
  meas tran phf when v(pin$c)=0.24 fall=1
  let sr = (ihr - ilr) * 1e12
  let str = (pr - ir) * 1e12
  let ddr = (dr - ir) * 1e12
  let pslr = (phr - plr) * 1e12
  let sf = (ihf - ilf) * 1e12
  let stf = (pf - if) * 1e12
  let ddf = (df - if) * 1e12
  let pslf = (phf - plf) * 1e12
  echo "HT $c rise slew=$&sr stage=$&str driver=$&ddr pin_slew=$&pslr"
  echo "HT $c fall slew=$&sf stage=$&stf driver=$&ddf pin_slew=$&pslf"
end
.endc

.end
