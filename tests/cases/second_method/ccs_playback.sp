* CCS current vector played back into its load
* The vector's samples drive the load as a piecewise-linear current source from the starting rail,
* so ngspice integrates the current that OpenSTA reads from the Liberty.

.param cload={{load}}

iplay 0 out pwl({{pwl}})
cload out 0 {cload}
.ic v(out)={{start}}

.control
set num_threads=1
tran {{step}} {{stop}} uic
meas tran tdelay when v(out)={{delay_level}} cross=1
meas tran tlower when v(out)={{lower_level}} cross=1
meas tran tupper when v(out)={{upper_level}} cross=1
meas tran vend find v(out) at={{end}}
echo "HT 0 tdelay=$&tdelay tlower=$&tlower tupper=$&tupper vend=$&vend"
.endc

.end
