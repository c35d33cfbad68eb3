# Input edge

The combinational sweeps and the wire stages drive their input with the edge of a flop rather
than a straight ramp, because a flop's Q loaded by a buffer's input is no ramp. It starts steeply
and has a long tail to the rail, and with a ramp of the same 20% to 80% time the buffer's delay
comes out short. `decks/driver_shape.sp` primes `sg13g2_dfrbp_1`, launches a rising and then a
falling Q into A of `sg13g2_buf_4` (the plan's `[input_edge]` table) and samples 1000 points of
each edge. Each edge is normalised to its own 20% to 80% time and to the swing. It begins where Q
last leaves its starting rail (within 0.01% of VDD), after the kick that the clock edge couples
into Q, and it ends where Q first comes within 1% of its final rail, which is taken as the full
swing. The mean of the two edges is stretched to each point's slew, so that its 20% to 80% time
is the slew, and drives the point as a PWL source. The run prints the shape, times in 20% to 80%
times:

    input edge at typ_1p20V_25C: the mean shape of sg13g2_dfrbp_1 Q into A of sg13g2_buf_4, times over the 20% to 80% time
      share   0.0000 0.0200 0.0500 0.1000 0.1500 0.2000 0.3000 0.4000 0.5000 0.6000 0.7000 0.8000 ...
      mean    0.0000 0.0860 0.1853 0.3144 0.4209 0.5148 0.6827 0.8396 0.9943 1.1518 1.3188 1.5148 ...

## In the Liberty and in sign-off

The Liberty holds it as the `normalized_driver_waveform` named `input_edge` over the slew index,
and the buffers' A pins name it in `driver_waveform_rise` and `driver_waveform_fall`. So do the
flops' clear and preset pins, whose arcs are characterised with it too, because `signoff` drives
every pin with `[models] waveform`. With a ramp, the table of SET_B to Q_N of `sg13g2_sdfbbp_1` fell
2.5 ps (11.4%) below `signoff`'s ngspice at 160 ps and 0.5 fF in run ci-2dd63b9641-20261223. The
flops' clock and data pins are characterised with ramps, because the paths' clock is an ideal
ramp. `signoff/headtail.toml` and `signoff/library.toml` give `signoff` the same points as
`[models] waveform`, and a unit test checks both against a fresh run of the deck. OpenSTA 3.1.0
reads the group without a warning and warns on a malformed row, but none of its five delay
calculators uses it, so the shape reaches OpenSTA through the tables alone.

## Ramp against shape

`tests/cases/review/driver_shape_probe.sp` drives the buffers at the Q slews of the CI twins into
the capacitance of D (1.72 fF). Input 50% to output 50% in ps, from one ngspice 45 run of the deck as
committed in 473672a, and the twins' `decks/path.sp` figures of run full-da850d89ca-20261222:

| driver, edge | Q slew | ramp | shape | `decks/path.sp`, Q to D |
|---|---|---|---|---|
| `sg13g2_buf_4`, rise | 27.02 | 63.39 | 68.83 | 68.20 |
| `sg13g2_buf_4`, fall | 21.91 | 55.19 | 59.45 | 57.80 |
| `sg13g2_buf_8`, rise | 44.27 | 56.21 | 60.63 | 64.13 |
| `sg13g2_buf_8`, fall | 33.22 | 58.34 | 63.14 | 63.59 |

`sg13g2_buf_8` rising stays 3.5 ps short, because its 9.7 fF input slows the tail of Q more than
the 4.5 fF of `sg13g2_buf_4` from which the shape is taken. An edge for each driver, measured with
that driver as the load of the launch flops that its cell description names, is not built yet. It
stands in `signoff/pending` as `unbuilt:driver-edge-per-driver` (R39 and R40 of the design
review).
