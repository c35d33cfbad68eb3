* headtail constraint bisection: {{cell}} {{sweep}} at {{corner}}
* Each point bisects {{what}} and prints one tagged line for every transient.

.lib cornerMOSlv.lib {{mos_section}}
.include {{netlist}}
.temp {{temp}}
* tighter truncation and relative tolerance, as in the delay sweep
.options trtol=1 reltol=1e-4

.param vdd={{vdd}} sc={{first_constrained_slew}} sk={{first_clock_slew}} x={{reference_x}}
.param trc={sc/0.6} trk={sk/0.6}
.param tprime={{prime}} tdata={tprime+{{data_delay}}} tedge={tprime+{{edge_delay}}}
.param tpfall={tprime+{{prime_top}}+trk}
* share of the swing that a pulse of 50% width x reaches. Below 1, where the pulse is narrower
* than its ramp, it is a triangle with the same edge rate and the same 50% width, whose top is
* kept {{flat}} s long because ngspice warns of two PWL points at one time.
.param fc={min(1,(x+trc-{{flat}})/(2*trc))} fk={min(1,(x+trk-{{flat}})/(2*trk))}

* supplies and stimulus
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {{clock_wave}}
vdata data 0 {{data_wave}}
vclear clear 0 {{clear_wave}}
{{tie_sources}}
* cell and loads
{{instance}}
{{loads}}
.control
set num_threads=1
{{bisection}}
.endc

.end
