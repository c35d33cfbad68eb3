# Pin capacitance

An input's `rise_capacitance` and `fall_capacitance` are the charge that its source delivers
while the pin moves between the library's slew thresholds (20% and 80% of VDD), divided by that
span (0.72 V), each for its own edge. The deck finds the pin's own crossings of the two
thresholds and reads the charge at both from the running trapezoidal integral of the source
current, because `meas integ` uses Simpson's rule and weights the step-to-step ringing of that
current unevenly. `capacitance` is the larger of the two, for tools that read a single figure.
We used to write the charge over the whole swing divided by VDD, but a driver sees less load
than that while its output crosses its thresholds. With the earlier Liberty of run
full-4a374421ec-20261222, which holds the whole-swing figures, OpenSTA puts the clock-to-Q of a
flop driving `sg13g2_buf_8` 7.3 ps and its slew at Q 4.9 ps above ngspice (CI twin path, rising
launch).

## Where it is measured

`decks/comb_sweep.sp` measures the related input of every combinational arc at every slew of the
finished grid at the smallest load, and the capacitance states of `decks/seq_states.sp` measure
each flop input at every slew of the first grid with its outputs open. The value at the slew
nearest `capacitance_slew_ps` (40 ps) is written, and the run prints one line for each pin with
the range over the slews and the ratio to the whole-swing charge, for example

    capacitance sg13g2_buf_8 A at 40.0 ps: rise 7.736 fF, fall 7.511 fF; over 5.0 to 320.0 ps rise 6.953 to 10.446 fF, fall 6.933 to 9.883 fF; whole swing rise 9.679 fF, fall 9.677 fF, ratio rise 0.799, fall 0.776

Run ci-6a4858c434-20261223 wrote these figures (fF).

| cell | pin | `rise_capacitance` | `fall_capacitance` | rise over 5 to 320 ps | fall over 5 to 320 ps | whole swing at 40 ps, rise and fall |
|---|---|---|---|---|---|---|
| `sg13g2_buf_4` | A | 3.530 | 3.450 | 3.263 to 4.590 | 3.175 to 4.583 | 4.519, 4.519 |
| `sg13g2_buf_8` | A | 7.736 | 7.511 | 6.953 to 10.446 | 6.933 to 9.883 | 9.679, 9.677 |
| `sg13g2_dfrbp_1` | CLK | 2.955 | 2.878 | 2.608 to 4.261 | 2.612 to 4.098 | 3.747, 3.750 |
| `sg13g2_dfrbp_1` | D | 1.245 | 1.305 | 1.107 to 1.704 | 1.225 to 1.663 | 1.721, 1.721 |
| `sg13g2_dfrbp_1` | RESET_B | 3.785 | 3.845 | 3.581 to 3.893 | 3.740 to 3.900 | 3.785, 3.780 |

## Slow edges at the end of a wire

Except on RESET_B the figure between the thresholds is 72% to 80% of the whole-swing charge at
40 ps, and on every pin it grows with the slew from 5 to 320 ps. With a 2 ns ramp A of
`sg13g2_buf_4` draws 5.38 fF between the thresholds against 4.52 fF over the swing, as its
small-signal capacitance does (5.44 and 4.56 fF), so a receiver at the end of a long wire, whose
edge is slow, takes more than the written figure. In the same run the wire stages of
`sg13g2_buf_4` into A of `sg13g2_buf_4` on `metal5` at 500, 700 and 1000 um and on `lowcap` at
500 um miss the stage bound on the rising receiver slew, which OpenSTA puts 2.0 to 5.8 ps
(5.0% to 5.7%) below ngspice. They held with the whole-swing figure, and they are not listed in
`signoff/pending`, so that run's stage check fails. On `lowcap`, where OpenSTA's falling
receiver slew was above ngspice, the error shrinks, and on the worst listed stage
(`sg13g2_buf_8`, 1000 um, 30 ps ramp) it goes from +8.30 to +6.02 ps.

## Against `signoff`

`signoff` compares `capacitance` with its own charge over the swing within a factor of 1.35, and
its arcs check passes with this library. Its figures are 4.52 fF on A of `sg13g2_buf_4` (1.28
times our `capacitance`), 9.685 fF on A of `sg13g2_buf_8` (1.25 times), 3.748 fF on CLK (1.27
times) and 3.785 to 4.695 fF on RESET_B (0.98 to 1.22 times). On D it gives 0.965 to 1.031 fF,
below our 1.305 fF, which is 1.27 to 1.352 times its figure.

## Receiver model

Combinational inputs also carry `receiver_capacitance1_rise`, `receiver_capacitance2_rise` and
their falling pair against input slew, from the pin's charge from the start of the input ramp to
its delay threshold and from there to the end of the ramp, at the smallest load. At 40 ps A of
`sg13g2_buf_8` has 7.04 and 9.03 fF rising. OpenSTA 3.1.0 reads the pin-level form without a
warning but does not use it, and `prima` takes the pin capacitance instead.
