* sg13g2_dfrbp_1 CLK to Q with a ramp clock and with the input edge shape as clock, tt 1.2 V 25 C
* Each flop has 8 fF on Q and is clocked by a ramp (r) or by the mean shape of the plans' [input_edge]
* (m) with a 20% to 80% time of 5, 40, 160 or 320 ps (0 to 3). A priming edge stores D = 0, the edge
* at tl1 launches a rising Q and the one at tl2 a falling Q. Each line gives CLK 50% to Q 50% and
* Q's 20% to 80% time in ps, for the flop pins that the Liberty characterises with a ramp.
* Run with ngspice -b in a folder that holds the kit's .spiceinit, with PDK and PDK_ROOT set.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options trtol=1 reltol=1e-4

.param vdd=1.2 tp=0.2n tl1=3.2n tl2=6.2n

* clock edges rising at tp, tl1 and tl2 and falling 1 ns after each
* straight ramp
.subckt ramp_clock out s=40p
vedge out 0 pwl(0 0 {tp+0.0000*s} {0*vdd} {tp+1.6667*s} {1*vdd}
+ {tp+1n+0.0000*s} {1*vdd} {tp+1n+1.6667*s} {0*vdd} {tl1+0.0000*s} {0*vdd} {tl1+1.6667*s} {1*vdd}
+ {tl1+1n+0.0000*s} {1*vdd} {tl1+1n+1.6667*s} {0*vdd} {tl2+0.0000*s} {0*vdd} {tl2+1.6667*s} {1*vdd}
+ {tl2+1n+0.0000*s} {1*vdd} {tl2+1n+1.6667*s} {0*vdd})
.ends

* mean shape of the two edges of Q
.subckt mean_clock out s=40p
vedge out 0 pwl(0 0 {tp+0.0000*s} {0*vdd} {tp+0.0860*s} {0.02*vdd}
+ {tp+0.1853*s} {0.05*vdd} {tp+0.3144*s} {0.1*vdd} {tp+0.4209*s} {0.15*vdd} {tp+0.5148*s} {0.2*vdd}
+ {tp+0.6827*s} {0.3*vdd} {tp+0.8396*s} {0.4*vdd} {tp+0.9943*s} {0.5*vdd} {tp+1.1518*s} {0.6*vdd}
+ {tp+1.3188*s} {0.7*vdd} {tp+1.5148*s} {0.8*vdd} {tp+1.6461*s} {0.85*vdd} {tp+1.8408*s} {0.9*vdd}
+ {tp+2.0457*s} {0.93*vdd} {tp+2.3132*s} {0.95*vdd} {tp+2.9090*s} {0.97*vdd} {tp+3.2971*s} {0.98*vdd}
+ {tp+4.3965*s} {1*vdd} {tp+1n+0.0000*s} {1*vdd} {tp+1n+0.0860*s} {0.98*vdd} {tp+1n+0.1853*s} {0.95*vdd}
+ {tp+1n+0.3144*s} {0.9*vdd} {tp+1n+0.4209*s} {0.85*vdd} {tp+1n+0.5148*s} {0.8*vdd} {tp+1n+0.6827*s} {0.7*vdd}
+ {tp+1n+0.8396*s} {0.6*vdd} {tp+1n+0.9943*s} {0.5*vdd} {tp+1n+1.1518*s} {0.4*vdd} {tp+1n+1.3188*s} {0.3*vdd}
+ {tp+1n+1.5148*s} {0.2*vdd} {tp+1n+1.6461*s} {0.15*vdd} {tp+1n+1.8408*s} {0.1*vdd} {tp+1n+2.0457*s} {0.07*vdd}
+ {tp+1n+2.3132*s} {0.05*vdd} {tp+1n+2.9090*s} {0.03*vdd} {tp+1n+3.2971*s} {0.02*vdd} {tp+1n+4.3965*s} {0*vdd}
+ {tl1+0.0000*s} {0*vdd} {tl1+0.0860*s} {0.02*vdd} {tl1+0.1853*s} {0.05*vdd} {tl1+0.3144*s} {0.1*vdd}
+ {tl1+0.4209*s} {0.15*vdd} {tl1+0.5148*s} {0.2*vdd} {tl1+0.6827*s} {0.3*vdd} {tl1+0.8396*s} {0.4*vdd}
+ {tl1+0.9943*s} {0.5*vdd} {tl1+1.1518*s} {0.6*vdd} {tl1+1.3188*s} {0.7*vdd} {tl1+1.5148*s} {0.8*vdd}
+ {tl1+1.6461*s} {0.85*vdd} {tl1+1.8408*s} {0.9*vdd} {tl1+2.0457*s} {0.93*vdd} {tl1+2.3132*s} {0.95*vdd}
+ {tl1+2.9090*s} {0.97*vdd} {tl1+3.2971*s} {0.98*vdd} {tl1+4.3965*s} {1*vdd} {tl1+1n+0.0000*s} {1*vdd}
+ {tl1+1n+0.0860*s} {0.98*vdd} {tl1+1n+0.1853*s} {0.95*vdd} {tl1+1n+0.3144*s} {0.9*vdd} {tl1+1n+0.4209*s} {0.85*vdd}
+ {tl1+1n+0.5148*s} {0.8*vdd} {tl1+1n+0.6827*s} {0.7*vdd} {tl1+1n+0.8396*s} {0.6*vdd} {tl1+1n+0.9943*s} {0.5*vdd}
+ {tl1+1n+1.1518*s} {0.4*vdd} {tl1+1n+1.3188*s} {0.3*vdd} {tl1+1n+1.5148*s} {0.2*vdd} {tl1+1n+1.6461*s} {0.15*vdd}
+ {tl1+1n+1.8408*s} {0.1*vdd} {tl1+1n+2.0457*s} {0.07*vdd} {tl1+1n+2.3132*s} {0.05*vdd} {tl1+1n+2.9090*s} {0.03*vdd}
+ {tl1+1n+3.2971*s} {0.02*vdd} {tl1+1n+4.3965*s} {0*vdd} {tl2+0.0000*s} {0*vdd} {tl2+0.0860*s} {0.02*vdd}
+ {tl2+0.1853*s} {0.05*vdd} {tl2+0.3144*s} {0.1*vdd} {tl2+0.4209*s} {0.15*vdd} {tl2+0.5148*s} {0.2*vdd}
+ {tl2+0.6827*s} {0.3*vdd} {tl2+0.8396*s} {0.4*vdd} {tl2+0.9943*s} {0.5*vdd} {tl2+1.1518*s} {0.6*vdd}
+ {tl2+1.3188*s} {0.7*vdd} {tl2+1.5148*s} {0.8*vdd} {tl2+1.6461*s} {0.85*vdd} {tl2+1.8408*s} {0.9*vdd}
+ {tl2+2.0457*s} {0.93*vdd} {tl2+2.3132*s} {0.95*vdd} {tl2+2.9090*s} {0.97*vdd} {tl2+3.2971*s} {0.98*vdd}
+ {tl2+4.3965*s} {1*vdd} {tl2+1n+0.0000*s} {1*vdd} {tl2+1n+0.0860*s} {0.98*vdd} {tl2+1n+0.1853*s} {0.95*vdd}
+ {tl2+1n+0.3144*s} {0.9*vdd} {tl2+1n+0.4209*s} {0.85*vdd} {tl2+1n+0.5148*s} {0.8*vdd} {tl2+1n+0.6827*s} {0.7*vdd}
+ {tl2+1n+0.8396*s} {0.6*vdd} {tl2+1n+0.9943*s} {0.5*vdd} {tl2+1n+1.1518*s} {0.4*vdd} {tl2+1n+1.3188*s} {0.3*vdd}
+ {tl2+1n+1.5148*s} {0.2*vdd} {tl2+1n+1.6461*s} {0.15*vdd} {tl2+1n+1.8408*s} {0.1*vdd} {tl2+1n+2.0457*s} {0.07*vdd}
+ {tl2+1n+2.3132*s} {0.05*vdd} {tl2+1n+2.9090*s} {0.03*vdd} {tl2+1n+3.2971*s} {0.02*vdd} {tl2+1n+4.3965*s} {0*vdd})
.ends

* supplies and D, rising 2 ns after the priming edge and falling 2 ns after the first launch
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 pwl(0 0 2.2n 0 2.3n {vdd} 5.2n {vdd} 5.3n 0)

* flops, named by clock and slew
xer0 clkr0 ramp_clock s=5p
xr0 qr0 qnr0 clkr0 d vdd vdd vss sg13g2_dfrbp_1
cr0 qr0 0 8f
xem0 clkm0 mean_clock s=5p
xm0 qm0 qnm0 clkm0 d vdd vdd vss sg13g2_dfrbp_1
cm0 qm0 0 8f
xer1 clkr1 ramp_clock s=40p
xr1 qr1 qnr1 clkr1 d vdd vdd vss sg13g2_dfrbp_1
cr1 qr1 0 8f
xem1 clkm1 mean_clock s=40p
xm1 qm1 qnm1 clkm1 d vdd vdd vss sg13g2_dfrbp_1
cm1 qm1 0 8f
xer2 clkr2 ramp_clock s=160p
xr2 qr2 qnr2 clkr2 d vdd vdd vss sg13g2_dfrbp_1
cr2 qr2 0 8f
xem2 clkm2 mean_clock s=160p
xm2 qm2 qnm2 clkm2 d vdd vdd vss sg13g2_dfrbp_1
cm2 qm2 0 8f
xer3 clkr3 ramp_clock s=320p
xr3 qr3 qnr3 clkr3 d vdd vdd vss sg13g2_dfrbp_1
cr3 qr3 0 8f
xem3 clkm3 mean_clock s=320p
xm3 qm3 qnm3 clkm3 d vdd vdd vss sg13g2_dfrbp_1
cm3 qm3 0 8f

.control
set num_threads=1
tran 0.1p 8n 0 1p
foreach c r0 m0 r1 m1 r2 m2 r3 m3
  meas tran c1 when v(clk$c)=0.6 rise=2
  meas tran q1 when v(q$c)=0.6 rise=1 td=3n
  meas tran lo1 when v(q$c)=0.24 rise=1 td=3n
  meas tran hi1 when v(q$c)=0.96 rise=1 td=3n
  meas tran c2 when v(clk$c)=0.6 rise=3
  meas tran q2 when v(q$c)=0.6 fall=1 td=6n
  meas tran lo2 when v(q$c)=0.96 fall=1 td=6n
  meas tran hi2 when v(q$c)=0.24 fall=1 td=6n
  let d1 = (q1 - c1) * 1e12
  let s1 = (hi1 - lo1) * 1e12
  let d2 = (q2 - c2) * 1e12
  let s2 = (hi2 - lo2) * 1e12
  echo "HT $c rise clk_to_q=$&d1 q_slew=$&s1 fall clk_to_q=$&d2 q_slew=$&s2"
end
.endc

.end
