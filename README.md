# headtail-paths

headtail-paths tells how far OpenSTA's timing of register-to-register paths through long wires
agrees with transistor-level ngspice on IHP SG13G2. A path is a launch flop, a driver, an RC wire
of up to 1 mm and a capture cell. The kit characterises the path cells from the kit's plain SPICE
netlists into its own Liberty, and will write Verilog, SDC, SPEF and ngspice decks for each path,
time both ways, and report errors, reduced wire models and wire energy. The design is in the
project's architecture document. What is built so far is the characterisation of the two drivers,
`sg13g2_buf_4` and `sg13g2_buf_8` with CCS driver tables, and of the flop `sg13g2_dfrbp_1` at
`typ_1p20V_25C`, the Yosys mapping of a small design to the written Liberty, the wire stages, and
the register-to-register paths launched and captured by `sg13g2_dfrbp_1`, both gated in CI under
`dmp_ceff_elmore`. Every part not built yet stands in `signoff/pending`.

## Commands

Set up, build and run the main job (`plans/full.toml`):

    bash scripts/main.sh

Set up, build and pass the tests (this is what `.ci/run` calls):

    bash scripts/test.sh

Both install the Debian packages that are missing (CMake, a C++17 compiler, Eigen, Boost,
toml++, nlohmann-json, GoogleTest, OpenSSL), so they run as root or with sudo. They also need
these tools of the machine on `PATH`, which they do not install:

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| Yosys 0.69 | mapping a small design to the written Liberty |
| OpenSTA 3.1.0 (`sta`) | timing the wire stages and the paths, and the CCS use test |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |

and `$PDK_ROOT` pointing at the process kits, with `ihp-sg13g2` below it.

## Running

`build/headtail run PLAN [--jobs N]` characterises the plan's cells at its corners and writes
`build/lib/CORNER/headtail_CORNER.lib`. The worker count defaults to the number of cores, capped
at one worker for each 2 GB of memory. Each worker has its own run folder under `build/run/`
with a copy of the kit's `.spiceinit`. Results are cached under `build/cache/` by the SHA-256 of
the deck, every file it reads and the ngspice version, so a second run of an unchanged plan starts
no ngspice; an entry that no longer parses is discarded with a warning and simulated again.
Every run prints a line for each finished deck, how many transients it started, how many came from
the cache and how many were never started because their deck failed first, and the worst
unseen-point error of every table. `build/headtail --help` lists the commands.

`build/headtail map-check LIBERTY DESIGN.v --top NAME` has Yosys map a design to a Liberty with
`dfflibmap` and `abc` (the script is `yosys/map.ys`) and passes only when Yosys reports no error and
the mapped netlist holds at least one cell, every cell comes from that Liberty and no pin is tied to
a constant. The log and the netlist after each step are kept in `build/map/`. A failure names the
Liberty and the cells that Yosys left unmapped, for example `$_DFF_PN0_ 4 (flop on the rising edge
of C, cleared to 0 at once while R is low)` for the shift register against a Liberty without the
reset flop. The CI maps `tests/cases/yosys/shift_register.v`, four stages cleared by `rst_n`, to
every written Liberty. It maps onto `sg13g2_dfrbp_1` and needs no logic cell, so `abc` has nothing
to do. Note that while the Liberty's only combinational cells are buffers, ABC cannot read it as a
cell library and Yosys warns that its SCL conversion failed. The check counts these warnings in
its pass line, and a design with logic fails there with an ABC error.

`build/headtail check-pending signoff/pending` prints the pending list and fails if an accuracy
row (kit median, unseen points, timed paths, wire models, energy) stands on it.

## Wire stages

A wire stage is a driver, a wire and the A pin of `sg13g2_buf_4` as receiver, with a straight ramp
at the driver's input. The `[stages]` table of a plan names the drivers, lengths, input slews and
segment count, and every driver runs into every wire family at every length and slew. Each wire
is a ladder of 50 equal pi segments with the R and C per micrometre of its family, and the same
ladder is written to the SPEF (`src/wire/spef.cpp`) and to the ngspice deck
(`decks/wire_stage.sp`, one deck for each driver, family and slew, holding every length).

`build/headtail run` times the stages after it writes the library, and
`build/headtail stages PLAN` times them again from the library already built. One Verilog netlist,
one SDC (the input transitions only) and one SPEF hold every stage, and `sta/time_stages.tcl`
times them with `dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi`, `prima` and `ccs_ceff`. Each
calculator reads the detailed SPEF afresh after it is selected, because OpenSTA 3.1.0 keeps the
reduced model of a net for the next calculator. Each stage gives these figures for each edge of
the driver output.

| figure | from | to | bound |
|---|---|---|---|
| stage delay | driver input, 50% | receiver pin, 50% | stage bound |
| receiver slew | receiver pin, 20% | receiver pin, 80% | stage bound |
| driver delay | driver input, 50% | driver output, 50% | none |
| driver slew | driver output, 20% | driver output, 80% | none |
| net delay | driver output, 50% | receiver pin, 50% | none |

A stage is a cell arc with the net it drives, so its delay and the slew at the receiver pin are
what the next stage sees. These two are held to the `[stage]` bound of `spec/bounds.toml` under
its sign-off calculator, `dmp_ceff_elmore`. The split at the driver output is reported for every
calculator without a bound, because the wire's resistance shields the driver, its output is no
ramp, and each calculator splits the stage at that pin by its own convention. On
`sg13g2_buf_4` with 1000 um of `metal5`, a 30 ps ramp and a rising output, for example, the stage
delay under `dmp_ceff_elmore` is within 0.1 ps of ngspice while the driver slew is 7.8 ps short
(run full-6b4f494546-20261222).

The trust length of a driver and family is the longest length of the plan's grid up to which every
stage holds on both edges and every input ramp. A stage that misses stands in `signoff/pending`
as `stage:DRIVER/FAMILY/LENGTH` with its worst figure, edge, ramp and error, and a stage beyond the
first miss that holds again is reported as holding and not listed. The run writes the rows to
`build/report/PLAN/stage_rows.txt`, and

    build/headtail copy-rows stage build/report/full/stage_rows.txt signoff/pending

replaces the `stage:` rows of the list with them. The stage check fails the run when a stage
misses and is not listed, when a listed stage holds on every figure, when a listed stage was not
measured by the run, and on a row whose key it cannot read. The full plan gave these trust
lengths (run full-6b4f494546-20261222).

| driver | family | trust length | first miss |
|---|---|---|---|
| `sg13g2_buf_4` | `lowcap` | 500 um | 700 um |
| `sg13g2_buf_4` | `metal5` | 1000 um | none |
| `sg13g2_buf_8` | `lowcap` | 500 um | 700 um |
| `sg13g2_buf_8` | `metal5` | 700 um | 1000 um |

Every one of the five listed stages misses on its receiver slew on the falling edge, by 3.8 to
8.3 ps, and OpenSTA is pessimistic in each, because the single Elmore pole rises more slowly than
the far end of a distributed line. No stage delay misses. `build/report/PLAN/wire_stages.md`
gives the worst error of each figure for each calculator, family and length, picked by its share
of the stage bound, and
`wire_stages.csv` every figure. `reports/wire_stages.md` is the main job's copy.

The CI plan runs the same grid as the full plan (both drivers, both families, seven lengths,
30 and 120 ps ramps, both edges, 56 transients), so CI judges every listed row and gives the same
trust lengths.

Note that `read_spef -reduce` does not serve `dmp_ceff_two_pole` in OpenSTA 3.1.0. It reduces to a
pi Elmore model even with that calculator selected, and on that model `dmp_ceff_two_pole` reports
no net delay and passes the driver slew through (`TimeStages.ReduceFlagLeavesTwoPoleWithoutNetDelay`).
With the detailed SPEF it makes its own two-pole reduction. For `sg13g2_buf_8` on 1000 um of
`metal5` with a 30 ps ramp its rising net delay is 24.3 ps against 25.9 ps in ngspice (run
full-6b4f494546-20261222).

`tests/faults/spef_kilohms.patch` prints the resistances of one net, `sg13g2_buf_4` on 1000 um of
`metal5` with the 30 ps ramp, in kilohms under the ohm header. Its `[[fault]]` entry in
`signoff/headtail.toml` runs the CI plan's stage check on a faulted copy, which must fail on that
stage alone.

## Paths

A path is a launch flop whose Q drives a driver's input, the driver's wire, and the D pin of a
capture flop, with one ideal clock on both flops. So far the launch and capture flop is
`sg13g2_dfrbp_1`. The `[paths]` table of a plan names the launch and capture flops, the clock slew
and period, the segment count, and either drivers and lengths that are crossed with every family
(the full plan, 50 to 1000 um) or a fixed list of drivers, families and lengths (the CI plan, four
paths). Every wired path brings its zero-length twin, with the same cells and the driver output on
the capture pin. The full plan holds 250 um as well, so that every CI path is one of its paths.

`build/headtail run` times the paths after the wire stages, and `build/headtail paths PLAN` times
them again from the library already built. A path whose cells are not all in the written Liberty
is left out before any view is written, and the run fails unless that cell's
`headtail:liberty:CELL/CORNER/present` row is on the pending list. One Verilog netlist, one SDC
(the clock on port `clk` with its period and `set_clock_transition`, and the launch D inputs) and
one SPEF from the wire stages' writer hold every path, and `sta/time_paths.tcl` times them under the
same five calculators, failing on any warning.

`decks/path.sp` holds every length of one launch flop, driver, family and capture flop, and twins
get a deck of their own. The kit's plain netlists of the three cells are joined by the ladder, and
the launch flop's Q pin drives the driver input through a 0 V source (`vjoin`). A priming clock
edge stores the old value, D changes 1 ns later, the first launch follows 2 ns after that and a
second one moves Q back, so each transient gives a rising and a falling launch. The state check
reads the flop's own Q pin before each launch, and every crossing is measured at the driver input,
the driver output and the capture pin in either direction, with its direction recorded.

| figure | from | to | bound under `dmp_ceff_elmore` |
|---|---|---|---|
| arrival | launch CLK, 50% | capture D, 50% | 10%, an accuracy gate |
| launch stage | launch CLK, 50% | Q (the driver input), 50% | stage bound |
| driver stage | Q, 50% | capture D, 50% | stage bound |
| slew at Q and at D | 20% | 80% | stage bound |
| wire delay | arrival of the path less arrival of its twin, on each side | | stage bound |
| driver delay, driver slew, net delay | the split at the driver output | | none |

An ngspice crossing against the launch edge is a miss whatever its value. A path that misses the
arrival bound fails the run and CI, and is never listed. A path that misses a stage figure stands in
`signoff/pending` as `path:LAUNCH/DRIVER/FAMILY/LENGTH/CAPTURE` (or `.../twin/...`), and its row
names every figure and edge that misses, for example `misses q_slew/rise q_slew/fall; worst: ...`.
The path check fails on an unlisted miss, on a listed path that holds, on a listed path of the plan
that the run did not measure, and on a listed path that now misses a figure its row does not name
or holds on one it names. Rows of paths outside a run's plan are left to the plan that holds them,
and `scripts/test.sh` therefore also times the full plan's paths with the CI Liberty, so CI judges
every row. The rows are written to `build/report/PLAN/path_rows.txt` and copied with
`build/headtail copy-rows path build/report/full/path_rows.txt signoff/pending`.

In run full-da850d89ca-20261222 every arrival holds (-2.8 to +3.9 ps, within 1.6%), and every one of the 34 paths
misses a stage figure and is listed. On every path OpenSTA puts the slew at Q above ngspice, by 2.8
to 3.4 ps (12.5% to 13.1%) with `sg13g2_buf_4` and by 4.9 to 5.7 ps (11% to 17%) with
`sg13g2_buf_8`, because our pin capacitance of the buffer input is its charge over the whole swing,
more than the input has taken when Q crosses 50%. OpenSTA's driver stage is faster than ngspice's by
up to 6.3 ps with `sg13g2_buf_4` and 9.7 ps with `sg13g2_buf_8`. The driver stage misses on 22
paths, the slew at D on 24 and the wire delay on 4, while the launch stage holds on all of them.
`reports/paths.md` gives every path and edge with both sides.

`tests/faults/wire_on_qn.patch` joins the driver input of the 250 um `metal5` path to the launch
flop's Q_N, and `tests/faults/spef_kilohms.patch` also prints the net of the 1000 um `metal5` path
of `sg13g2_buf_4` in kilohms. Their `[[fault]]` entries run the CI plan's path check on a faulted
copy, which must fail on that one path.

## Sign-off

`signoff run signoff/headtail.toml` judges the written Liberty against fresh ngspice runs and the
kit's tables. The locked files `signoff/headtail.limits.toml` and `spec/bounds.toml` are copies
of the specification's, made with

    rsync -rl --exclude pending ../shared/lock/ .

and are never edited. The committed `liberty/headtail_typ_1p20V_25C.lib` is a copy of the built
library, and `signoff` checks that the two agree.

## Characterisation

Each arc starts on geometric indexes from 5 ps and 0.5 fF with a ratio of 2. The load index
reaches past the largest load that a driver sees in the full plan, which is the longest wire of
the most capacitive family (1000 um of `metal5`, 88.8 fF from the technology LEF) plus an
allowance of 10 fF for the capture pin, so it ends at 128 fF. The slew index reaches past
200 ps at the driver input and ends at 320 ps. Both allowances stand in `signoff/pending` until
every capture cell and launch flop is characterised and the allowances can be checked against
their own figures. Each table is refined where a point 0.37 of the way across an interval misses
5% or 2 ps, and the final check uses the points 0.71 of the way across. The run prints the
worst error of that check for every table and leaves out of the library a cell that misses.

Every deck limits its transient step to a tenth of the input ramp and to the plan's
`grid.step_limit_ps` (4 ps). The limit matters where a slow input drives the smallest load,
because the output edge there lasts under 20 ps and a coarser step moves its measured slew. The
run checks the step at the end of every arc. It runs the smallest load at every slew whose step
sits at the limit (40 ps and up) again at a 1 ps step, and the middle grid point as well, because
the smallest load is not always where the step moves a table most. A cell whose delay or slew
moves by more than 0.5 ps at any of these points is left out, and the run prints the largest
change of every arc, for example

    step sg13g2_dfrbp_1 RESET_B-Q: 5 points at the 1.00 ps step, largest change fall_transition -0.360 ps at slew 320.00 ps load 0.500 fF -> ok

In run ci-917f4c5776-20261223 the largest change was 0.29 ps on `sg13g2_buf_4`, 0.26 ps on
`sg13g2_buf_8` and 0.36 ps on `sg13g2_dfrbp_1`.

### CCS driver tables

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
input ramp.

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
`prima` takes the supply from `voltage_map (VDD, ...)` and stops with an error without it. Input
pins carry `receiver_capacitance1_rise`, `receiver_capacitance2_rise` and their falling pair
against input slew, from the pin's charge below and above the delay threshold during the input
ramp at the smallest load. OpenSTA 3.1.0 reads the pin-level form without a warning but does not
use it, and `prima` takes the pin capacitance instead.

`sta/ccs_use.tcl` shows that `prima` really simulated the CCS tables of an arc, because it falls
back to its table calculator without a message when a net has no parasitics or its slew or load
lies outside the current grid. It reads the `ccs_dcalc` and `ccs_measure` debug lines that
`prima` prints only for the nets it simulates, and it also fails when `prima` stopped before every
pin of the net crossed its thresholds, where 3.1.0 reports crossings left over from an earlier
net.

### Sequential cells

A flop's description under `cells/` gives its `ff` group and the role of each pin in the stimulus
(clock, data and an active-low clear). Every sequential deck first stores a known value with a
priming clock edge, because the operating point settles `sg13g2_dfrbp_1` at Q = !D, and a point
whose output is not at the expected level before the edge under test fails by value.

| deck | what it measures |
|---|---|
| `decks/seq_clock_arcs.sp` | `rising_edge` arcs CLK to Q and CLK to Q_N. D changes 1 ns after the priming edge and the first launch follows 2 ns later, then D returns and a second launch moves the output back, so one transient gives both edges. |
| `decks/seq_clear_arcs.sp` | the `clear` arc RESET_B to Q and the `preset` arc RESET_B to Q_N from a stored 1. Before the grid, the middle point is run at every clock and data level and the slowest is kept (CLK low, D high). |
| `decks/seq_states.sp` | leakage of the 12 states, each settled for 400 us because a flop's static current still falls for hundreds of microseconds after an edge, and pin capacitance with the energy of edges that move no output, one state for each input |
| `decks/constraint.sp` | setup, hold, recovery, removal and minimum pulse width, below |

Internal energy of a clock or clear arc is the whole cell's, less leakage and the load's C V^2
on a rising output, and it stands on both Q and Q_N as `signoff` expects.

## Constraints

Setup, hold, recovery, removal and minimum pulse width of `sg13g2_dfrbp_1` are found by bisection
inside ngspice, with one deck for each sweep (`decks/constraint.sp` around the shared control text
of `decks/bisection.inc`). Each point runs a reference transient, both ends of its bracket and then
10 halvings, so it always costs 13 transients. The deck judges every trial from Q just before the
edge under test, Q at the end and, where the criterion needs it, Q's extreme over a window. Only a
trial that passes those checks has its crossings measured, so no measure can fail. Every transient
prints one `HC try` line, and `read_bisection` in `src/characterize/constraints.cpp` judges each
trial again from its printed figures and refuses anything short of a complete, consistent
bisection.

Every transient starts from a known state. A priming clock edge at 0.4 ns stores the old value
while D holds it, D changes 1 ns later, and the edge under test comes 3 ns after the priming edge,
so a reference with 2 ns of setup changes D exactly 1 ns after the priming edge. For recovery and
removal, RESET_B holds Q at 0 from the start. Inputs are straight ramps whose full swing lasts
slew / 0.6. Q and Q_N each carry 0.5 fF, the first value of the load index, because the 10%
allowance on clock-to-Q is smallest at the smallest load and the tables then lean to the safe
side.

| sweep | x, the bisected time | a trial passes when |
|---|---|---|
| `setup_rising`, D rise and fall | D's 50% crossing before CLK's | Q takes the new value and its clock-to-Q is at most 10% longer than at x = 2 ns |
| `hold_rising`, D rise and fall | CLK's 50% crossing before D's late edge | Q takes the value D held at the edge, clock-to-Q is at most 10% longer than at x = 2 ns, and Q stays in its settled window |
| `recovery_rising`, D = 1 | the release of RESET_B before CLK | Q rises and its clock-to-Q is at most 10% longer than at x = 2 ns |
| `removal_rising`, D = 1 | CLK before the release of RESET_B | Q stays within 10% of VDD of 0 from the start of the clock edge to the end |
| `min_pulse_width` of CLK high, Q rise and fall | 50% width of the high pulse | Q takes D with clock-to-Q at most 10% longer than after a 2 ns pulse and stays in its settled window |
| `min_pulse_width` of CLK low, Q rise and fall | 50% width of the low pulse before the edge under test | the same, from the rising edge that ends the pulse |
| `min_pulse_width` of RESET_B low, D = 1, CLK low | 50% width of the low pulse | Q clears with RESET_B-to-Q at most 10% longer than after a 2 ns pulse and stays in its settled window |

The settled window begins at the edge under test plus 1.1 times the time the point's reference
took to come within 10% of VDD of its final level, and it ends 1 ns after the last edge, so a Q
that settles and then moves toward the late value fails. Clock-to-Q is taken at Q's last 50%
crossing after the edge. A pulse narrower than its ramp becomes a triangle with the same edge
rate and the same 50% width, so pulse brackets start at zero width. A CLK pulse table is the wider
of its two data cases at each slew.

Brackets are 0.5 ns wide, from -0.1 ns for setup and recovery, -0.3 ns for hold, -0.4 ns for
removal and 0 for pulse widths, so 10 halvings resolve 0.49 ps. Each kind's answers lie 100 ps or
more inside its bracket. The answer is the last passing x. Before halving, a deck checks that its
pass end passes and its fail end fails, and otherwise echoes an `Error` line that fails the run.
The two-dimensional tables use the first and the three last values of the first slew index (5, 80,
160 and 320 ps) on both axes, with the constrained pin's slew as index_1 and the clock's as
index_2, because setup and hold are straight at small slews and bend at large ones. A pulse-width
table has one axis and takes all 7 slews. Each table is checked against a fresh bisection at the
points 0.71 of the way across every interval, held to `constraint_unseen_pct` and
`constraint_unseen_ps` of `spec/bounds.toml`.

In run full-5b19e02f87-20261222 every table meets that bound.

| table | worst unseen error | allowed | at constrained slew, clock slew |
|---|---|---|---|
| `setup_rising` D `rise_constraint` | 2.07 ps | 5.96 ps | 58.25 ps, 58.25 ps |
| `setup_rising` D `fall_constraint` | 1.66 ps | 2.62 ps | 58.25 ps, 273.60 ps |
| `hold_rising` D `rise_constraint` | 1.00 ps | 2.40 ps | 58.25 ps, 58.25 ps |
| `hold_rising` D `fall_constraint` | 0.98 ps | 2.00 ps | 58.25 ps, 58.25 ps |
| `recovery_rising` RESET_B `rise_constraint` | 0.96 ps | 5.43 ps | 58.25 ps, 136.80 ps |
| `removal_rising` RESET_B `rise_constraint` | 1.66 ps | 5.23 ps | 58.25 ps, 58.25 ps |
| `min_pulse_width` CLK `rise_constraint` | 2.04 ps | 6.15 ps | 68.40 ps |
| `min_pulse_width` CLK `fall_constraint` | 2.56 ps | 8.01 ps | 136.80 ps |
| `min_pulse_width` RESET_B `fall_constraint` | 2.67 ps | 11.43 ps | 273.60 ps |

An earlier subset, every second slew (5, 20, 80 and 320 ps) with 1 ns brackets, missed the bound
on `setup_rising` and on the falling `hold_rising` between clock slews of 80 and 320 ps (run
constraints-full-5ef2526004-20261222, worst 4.10 ps against 2.00 ps), and 4 points missed it on
the RESET_B pulse width between 5 and 80 ps (run ci-cc8dce1881-20261222, 6.07 ps against
5.62 ps).
