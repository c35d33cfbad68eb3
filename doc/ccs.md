# CCS driver tables

The combinational arcs also carry `output_current_rise` and `output_current_fall`, one `vector` for
each slew and load point of the finished NLDM grid, taken from the same sweep decks. On the grid's
own points `decks/comb_sweep.sp` samples the output voltage of each transition at
`ccs_window_samples` uniform times (400), from three 20-80% times before the first slew crossing
to where the output is within 0.5% of its final rail, and prints them on `HW sample` lines. The
current into the load is C dv/dt of those samples, because the branch current of the load
capacitor rings from step to step under the trapezoidal rule. A vector starts where the output
last leaves its starting rail (0.01% of VDD) before its delay threshold, so the Miller bump of a
fast input is left out and OpenSTA's rebuilt output, which starts at the rail, is not offset. Its
`reference_time` is the input's delay-threshold crossing, and times count from the start of the
input edge.

Each vector holds `ccs_samples` points (48). The crossings of the delay and slew thresholds are
samples of their own, because OpenSTA interpolates the rebuilt voltage linearly in time between
samples. The rest are picked one at a time where a straight line between neighbouring picks
strays furthest from the dense current, or ten times as far in voltage, so they crowd where the
current changes fastest. Every vector is checked before the Liberty is written. Its charge must
match the load's C times the voltage change over the window within 1%, and the output rebuilt
from it as OpenSTA rebuilds it must match the NLDM delay and slew of its point within 1 ps. A cell
that misses is left out. The run prints the worst of each, for example

    ccs sg13g2_buf_8 A-X: 126 vectors of 48 samples, worst charge error 0.841% at ..., rebuilt delay 0.178 ps at ..., rebuilt slew 0.426 ps at ... -> ok

The library has `voltage_map` entries for VDD and VSS and `pg_pin` groups, because OpenSTA's
`prima` takes the supply from `voltage_map (VDD, ...)` and stops with an error without it. The
input pins of these arcs also carry a receiver model, described with the
[pin capacitance](pin_capacitance.md). The clock, clear and preset arcs of the flops carry no CCS
tables yet (`unbuilt:ccs-sequential` in `signoff/pending`).

## Use by `prima`

`sta/ccs_use.tcl` shows that `prima` really simulated the CCS tables of an arc, because it falls
back to its table calculator without a message when a net has no parasitics or its slew or load
lies outside the current grid. It reads the `ccs_dcalc` and `ccs_measure` debug lines that
`prima` prints only for the nets it simulates, and it also fails when `prima` stopped before every
pin of the net crossed its thresholds, where 3.1.0 reports crossings left over from an earlier
net.
