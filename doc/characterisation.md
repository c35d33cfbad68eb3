# Characterisation

The main job characterises five cells at `typ_1p20V_25C` from the kit's plain SPICE netlists: the
drivers `sg13g2_buf_4` and `sg13g2_buf_8` and the flops `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2` and
`sg13g2_sdfbbp_1`. This page gives the grids and the step limit that every arc shares. The
[input edge](input_edge.md), the [CCS driver tables](ccs.md), the
[pin capacitance](pin_capacitance.md), the [sequential cells](sequential_cells.md) and their
[constraints](constraints.md) each have a page of their own.

## Grids

Each arc starts on geometric indexes from 5 ps and 0.5 fF with a ratio of 2. The load index
reaches past the largest load that a driver sees in the full plan, which is the longest wire of
the most capacitive family (1000 um of `metal5`, 88.8 fF from the technology LEF) plus an
allowance of 10 fF for the capture pin, so it ends at 128 fF. The slew index reaches past
200 ps at the driver input and ends at 320 ps. Both allowances stand in `signoff/pending` until
every capture cell and launch flop is characterised and the allowances can be checked against
their own figures. Each table is refined where a point 0.37 of the way across an interval misses
5% or 2 ps, and the final check uses the points 0.71 of the way across. The run prints the
worst error of that check for every table and leaves out of the library a cell that misses.

## Step limit

Every deck limits its transient step to a tenth of the input ramp and to the plan's
`grid.step_limit_ps` (4 ps), except the path timing decks, described in [paths](paths.md). The limit matters where a slow input drives the smallest load,
because the output edge there lasts under 20 ps and a coarser step moves its measured slew. The
run checks the step at the end of every arc. It runs the smallest load at every slew whose step
sits at the limit (40 ps and up) again at a 1 ps step, and the middle grid point as well, because
the smallest load is not always where the step moves a table most. A cell whose delay or slew
moves by more than 0.5 ps at any of these points is left out, and the run prints the largest
change of every arc, for example

    step sg13g2_dfrbp_1 RESET_B-Q: 5 points at the 1.00 ps step, largest change fall_transition -0.360 ps at slew 320.00 ps load 0.500 fF -> ok

In run ci-917f4c5776-20261223 the largest change was 0.29 ps on `sg13g2_buf_4`, 0.26 ps on
`sg13g2_buf_8` and 0.36 ps on `sg13g2_dfrbp_1`.

The constraint bisections take a step limit of their own, described in
[step of the bisection decks](bisection_step.md).
