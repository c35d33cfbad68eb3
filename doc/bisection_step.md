# Step of the bisection decks

A bisection decides pass or fail and needs no fine crossing time, so the transients of the
[constraint](constraints.md) decks take the plan's `grid.bisection_step_limit_ps` at every slew
instead of a tenth of the faster ramp, which gave 0.83 ps at the fastest slew, 5 ps.

## Choosing the limit

`headtail step-limits PLAN --cell CELL --limits PS...` measures candidate limits. It bisects the
fastest and the slowest point (5 and 320 ps on both pins) of every sweep of the cell over its whole
window down to 0.031 ps, at each limit and at the 1 ps fine step, and prints every move and the
largest limit under which no constraint moves by more than 0.5 ps (`grid.step_agreement`). In run
full-step-limits-e0316739be-20261223 on `sg13g2_dfrbp_1` the largest move was 0.31 ps at 4 ps
(the CLK high pulse width with Q falling, at 5 ps), 0.92 ps at 8 ps (the CLK high pulse width with
Q rising, at 5 ps) and 1.28 ps at 16 ps (the rising `hold_rising`, at 320 ps, with 1.04 ps on the
falling one). At the fastest slew alone 16 ps would have passed (0.43 ps at most), but its moves at
the slowest slew rule it out, so the kept limit is 4 ps for every table.

## Check in every run

Every run checks the limit again. The fastest point of every sweep is run at 1 ps over its whole
window, as the grid deck's first point is. A sweep whose constraint there moves by more than 0.5 ps
runs its grid, checks and unseen points again at 1 ps, because the larger step holds only where a
run at 1 ps shows that it moves nothing past the agreement. The SET_B pulse of `sg13g2_sdfbbp_1`
with CLK high moved by -0.98 ps at 5 ps and takes the fine step. The run prints one line for each
sweep, for example (run full-e0316739be-20261223)

    step sg13g2_dfrbp_1 min_pulse_width CLK low, Q rise at slews 5.00 ps and 5.00 ps: 134.77 ps at the 4.00 ps step limit, 135.25 ps at 1.00 ps, change -0.49 ps of allowed 0.50 ps -> ok

Both searches of that line end on the same lattice of 0.49 ps, so a true move of 0.03 ps can show
as one lattice step. The unit test `ConstraintStep.SlowestSetupAtTheBisectionStepLimitAgreesWithTheFineStep`
checks the slowest `setup_rising` point the same way.

## Earlier subsets

An earlier subset, every second slew (5, 20, 80 and 320 ps) with 1 ns brackets, missed the bound
on `setup_rising` and on the falling `hold_rising` between clock slews of 80 and 320 ps (run
constraints-full-5ef2526004-20261222, worst 4.10 ps against 2.00 ps), and 4 points missed it on
the RESET_B pulse width between 5 and 80 ps (run ci-cc8dce1881-20261222, 6.07 ps against
5.62 ps).
