# Constraints

Setup, hold, recovery, removal and minimum pulse width of the flops are found by bisection
inside ngspice, with one deck for each sweep (`decks/constraint.sp` around the shared control text
of `decks/bisection.inc`). Each point runs a reference transient and then searches for x, the
bisected time, which passes above the answer and fails below it. The first point of a deck searches
its whole window (below) in 10 halvings. Every later point starts from a bracket of 4 ps around the
answer that its neighbours predict, tests its pass end and its fail end, and widens the bracket
until the pass end passes and the fail end fails, each widening moving the failed end out by twice
the step before (8, 16, 32 ps and on). A widening leaves a known end behind, so it costs one
transient. After at most 6 widenings, or at the edge of its window, a point that still has no
bracket fails with an `Error` line. The bracket is then halved down to 0.5 ps. The deck judges
every trial from Q just before the edge under test, Q at the end and, where the criterion needs it,
Q's extreme over a window. Only a trial that passes those checks has its crossings measured, so no
measure can fail. Every transient prints one `HC try` line, and `read_bisection` in
`src/characterize/constraints.cpp` replays the search (`PointSearch`) from the printed verdicts,
judges each trial again from its printed figures, and refuses anything short of a complete,
consistent search.

The search on a smooth margin that the architecture plans, with a Newton step from the neighbours
and secant steps inside the bracket, is not built yet. It stands in `signoff/pending` as
`unbuilt:margin-search` (R42 and R43 of the design review).

## Neighbour brackets

The points of a table go row by row, rows by the constrained pin's slew. A point is predicted from
the point before it in its row, moved by the change that the row before shows over the same step
(for the point at row i and column m, `a[i][m-1] + a[i-1][m] - a[i-1][m-1]`), and the first point
of a row from the first point of the row before. The pulse widths and the path setup searches are
lists, and each point is predicted from the one before. The first point of each row and column
needs two or three widenings (its neighbour lies 16 to 60 ps away), while the inner points of a
table nearly always bracket at once and cost 6 transients. Every run prints the transients of each
table, for example (run full-e0316739be-20261223)

    transients sg13g2_dfrbp_1 setup_rising D rise: 134 grid (16 points), 79 unseen (9 points), 13 fine step

The unit test `ConstraintSearch.NewSearchAgreesWithTheOldTable` runs the `setup_rising` D rise
table with the new search and compares it with the table of the old one (every point over its whole
window in 10 halvings, and the step at a tenth of the faster ramp), which
`tests/cases/constraints/setup_rise_old_search.txt` keeps from run full-ca9c167a36-20261223. Run
from the build of commit e031673, every point lies within 0.313 ps of the old one, and the table
takes 134 transients against 208.

## Stimulus and criteria

Every transient starts from a known state. A priming clock edge at 0.4 ns stores the old value
while D holds it, D changes 1 ns later, and the edge under test comes 3 ns after the priming edge,
so a reference with 2 ns of setup changes D exactly 1 ns after the priming edge. For recovery and
removal, RESET_B holds Q at 0 from the start, and SET_B holds it at 1 with D at 0. Every point is
bisected in two histories, and the table takes the larger answer. In the first the priming clock
pulse comes while the pin is asserted. In the second the clock stays low from power-up until the
edge under test, as behind a stopped clock. The priming pulse leaves clocked stack nodes of the
master partly discharged, and with the clock low they float and only slowly leak back up. With
them high the pin must stay asserted longer after the clock edge, so the removal is longer with
the clock held low, while the recovery is longer after a pulse. In run full-529c932f34-20261224
the SET_B removal of `sg13g2_sdfbbp_1` with SCE low came to 42.73 ps with the clock held low
against 35.89 ps after a pulse (both pins at 160 ps), its RESET_B removal to -52.60 against
-56.03 ps, and the RESET_B removal of `sg13g2_dfrbp_1` grew by 0.47 to 1.47 ps at the grid
points. `signoff` found the SET_B removal at 62.08 ps against a table of 53.89 ps (CLK 80 ps,
SET_B 5 ps, SCE high) in run ci-ac7c0197b9-20261223, and the table of run full-529c932f34-20261224,
which holds this history, gives 60.72 ps there. The recovery and removal of the scan flop are also
measured through both sides of the scan mux (SCE low, and SCE high with SCD at D's level), which
move the table by about 0.5 ps. A setup or hold of a free input is measured in each of its cases,
a level for every other free input, and the table takes the larger answer at each point. D of `sg13g2_sdfbbp_1` takes the tie levels (SCE and
SCD low), SCD takes SCE high and D low, and SCE takes D and SCD apart in both orders, so that it
stores either level. The bit stored before and after the edge under test comes from the `ff`
group's `next_state`, so the criterion below reads "the new value" of that case. Inputs are
straight ramps whose full swing lasts slew / 0.6. Q and Q_N each carry 0.5 fF, the first value of
the load index, because the 10% allowance on clock-to-Q is smallest at the smallest load and the
tables then lean to the safe side.

| sweep | x, the bisected time | a trial passes when |
|---|---|---|
| `setup_rising`, D rise and fall | D's 50% crossing before CLK's | Q takes the new value and its clock-to-Q is at most 10% longer than at x = 2 ns |
| `hold_rising`, D rise and fall | CLK's 50% crossing before D's late edge | Q takes the value D held at the edge, clock-to-Q is at most 10% longer than at x = 2 ns, and Q stays in its settled window |
| `recovery_rising`, D = 1 (D = 0 for SET_B) | the release of RESET_B (SET_B) before CLK | Q takes D and its clock-to-Q is at most 10% longer than at x = 2 ns |
| `removal_rising`, D = 1 (D = 0 for SET_B) | CLK before the release of RESET_B (SET_B) | Q stays within 10% of VDD of 0 (of VDD for SET_B) from the start of the clock edge to the end |
| `min_pulse_width` of CLK high, Q rise and fall | 50% width of the high pulse | Q takes D with clock-to-Q at most 10% longer than after a 2 ns pulse and stays in its settled window |
| `min_pulse_width` of CLK low, Q rise and fall | 50% width of the low pulse before the edge under test | the same, from the rising edge that ends the pulse |
| `min_pulse_width` of RESET_B low, D = 1, CLK low and CLK high | 50% width of the low pulse | Q clears with RESET_B-to-Q at most 10% longer than after a 2 ns pulse and stays in its settled window |
| `min_pulse_width` of SET_B low, D = 0, CLK low and CLK high | 50% width of the low pulse | Q sets, the same way |

The settled window begins at the edge under test plus 1.1 times the time the point's reference
took to come within 10% of VDD of its final level, and it ends 1 ns after the last edge, so a Q
that settles and then moves toward the late value fails. Clock-to-Q is taken at Q's last 50%
crossing after the edge. A pulse narrower than its ramp becomes a triangle with the same edge
rate and the same 50% width, so pulse brackets start at zero width. A CLK pulse table is the wider
of its two data cases at each slew, and a RESET_B pulse table the wider of its two clock levels.
With CLK high the master latch is closed on the stored 1 and restores it after a short clear, so
that case sets the table. With CLK low alone the RESET_B pulse of `sg13g2_dfrbpq_2` is 79.1 ps at
5 ps, and a `signoff --only arcs` run on a trial library with that table, built from the
uncommitted tree and not kept, found the cell still failing at 85.4 ps from CLK high.
The CLK high case gives 100.1 ps there (both cases from run full-eec06e0b5c-20261223).

## Windows, grids and refinement

Windows are 0.5 ns wide, from -0.1 ns for setup and recovery, -0.3 ns for hold and 0 for pulse
widths, so a whole window resolves 0.49 ps. A removal takes 1 ns from -0.4 ns (0.49 ps after 11
halvings), because the SET_B removal of `sg13g2_sdfbbp_1` passed +0.1 ns at a 320 ps clock in run
trial-7782b97b8e+changes-20261223. The answer is the pass end of the last bracket.
The two-dimensional tables start from the first and the three last values of the first slew index
(5, 80, 160 and 320 ps) on both axes, with the constrained pin's slew as index_1 and the clock's as
index_2, because setup and hold are mostly straight at small slews and bend at large ones. Each
table is then refined as the arcs are: it is checked against fresh bisections at the points 0.37 of
the way across every interval, and a slew is added to an index wherever one misses, for at most
`grid.refine_passes` passes. A pulse-width table has one axis and takes all 7 slews. Each finished
table is checked against a fresh bisection at the points 0.71 of the way across every interval,
which no pass saw, held to `constraint_unseen_pct` and `constraint_unseen_ps` of
`spec/bounds.toml`. Without the refinement the falling `hold_rising` of D of `sg13g2_sdfbbp_1`
missed there by 2.06 ps against 2.00 ps (D at 58 ps, CLK at 274 ps, run
trial-7782b97b8e+changes-20261223 of the uncommitted tree). In run full-50fa8c8a33-20261223 the
check at 0.37 added one slew on each axis to that table and to the `recovery_rising` of RESET_B,
and every one of the 20 constraint tables of `sg13g2_sdfbbp_1` meets the bound at its 0.71 points.
The scan flop took 9437 transients for its constraints in run full-50fa8c8a33-20261223, with
recovery and removal in two cases each, and 12497 in run full-529c932f34-20261224, with each of
those cases in both histories. Before those cases, in run full-0542892af2-20261223, it took
about 308 for a table of 16 points (134 on the grid, 81 for the refinement checks, 80 unseen and 13
for the fine step), 114 to 136 for a pulse case, and 291 for the SET_B pulse with CLK high at the
fine step.

The transients of the bisections take a step limit of their own, which
[step of the bisection decks](bisection_step.md) describes.

## Unseen points of the two plain flops

In run full-eec06e0b5c-20261223 every table of both flops meets that bound.

| table | `sg13g2_dfrbp_1` worst, allowed | `sg13g2_dfrbpq_2` worst, allowed |
|---|---|---|
| `setup_rising` D `rise_constraint` | 2.52 ps, 5.94 ps | 2.30 ps, 6.04 ps |
| `setup_rising` D `fall_constraint` | 1.80 ps, 2.61 ps | 1.55 ps, 2.52 ps |
| `hold_rising` D `rise_constraint` | 1.33 ps, 2.38 ps | 1.33 ps, 2.65 ps |
| `hold_rising` D `fall_constraint` | 0.89 ps, 2.00 ps | 1.00 ps, 2.00 ps |
| `recovery_rising` RESET_B `rise_constraint` | 2.14 ps, 7.78 ps | 1.91 ps, 6.48 ps |
| `removal_rising` RESET_B `rise_constraint` | 1.86 ps, 5.21 ps | 1.86 ps, 5.11 ps |
| `min_pulse_width` CLK `rise_constraint` | 2.23 ps, 6.16 ps | 2.56 ps, 10.52 ps |
| `min_pulse_width` CLK `fall_constraint` | 2.66 ps, 8.01 ps | 1.61 ps, 8.04 ps |
| `min_pulse_width` RESET_B `fall_constraint` | 4.76 ps, 16.12 ps | 4.47 ps, 15.98 ps |

Against the tables of run full-ca9c167a36-20261223, written by the old search with the old step
rule, no constraint of run full-e0316739be-20261223 moved by more than 0.85 ps (the CLK high pulse
width at 80 ps), and the arcs were unchanged. The RESET_B pulse table has since taken the CLK high
case and grown, for `sg13g2_dfrbp_1` from 96.2 to 103.0 ps at 5 ps and from 246.1 to 349.0 ps at
320 ps (run full-eec06e0b5c-20261223).
