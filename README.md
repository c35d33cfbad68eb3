# headtail-paths

headtail-paths tells how far OpenSTA's timing of register-to-register paths through long wires
agrees with transistor-level ngspice on IHP SG13G2. A path is a launch flop, a driver, an RC wire
of up to 1 mm and a capture cell. The kit characterises the path cells from the kit's plain SPICE
netlists into its own Liberty, and will write Verilog, SDC, SPEF and ngspice decks for each path,
time both ways, and report errors, reduced wire models and wire energy. The design is in the
project's architecture document. What is built so far is the characterisation of the two drivers,
`sg13g2_buf_4` and `sg13g2_buf_8` with CCS driver tables, and of the flops `sg13g2_dfrbp_1`,
`sg13g2_dfrbpq_2` and `sg13g2_sdfbbp_1` (the scan flop with set and reset) at `typ_1p20V_25C`, the
Yosys mapping of small designs to the written Liberty, the wire stages, and the register-to-register
paths launched and captured by those three flops, both gated in CI under `dmp_ceff_elmore`. The main job writes the whole library and a CI sample of it,
and CI characterises the sample afresh. Every part not built yet stands in `signoff/pending`.

## Commands

Set up, build and run the main job (`plans/full.toml`):

    bash scripts/main.sh

Set up, build and pass the tests (this is what `.ci/run` calls):

    bash scripts/test.sh

Both install the Debian packages that are missing (CMake, a C++17 compiler, Eigen, Boost,
toml++, nlohmann-json, GoogleTest, OpenSSL, gnuplot), so they run as root or with sudo. They also need
these tools of the machine on `PATH`, which they do not install:

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| Yosys 0.69 | mapping a small design to the written Liberty |
| OpenSTA 3.1.0 (`sta`) | timing the wire stages and the paths, and the CCS use test |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the unit tests of the flops' clear, set and reset against the kit's Verilog models |

and `$PDK_ROOT` pointing at the process kits, with `ihp-sg13g2` below it.

## Running

`build/headtail run PLAN [--jobs N]` characterises the plan's cells at its corners, writes their
Liberty and times the plan's wire stages and paths with it. A plan whose `[library]` says
`characterise = "cells"` (the main job) characterises every cell and writes the whole library
`build/lib/CORNER/headtail_CORNER.lib` and, beside it, the CI sample
`build/lib/sample/CORNER/headtail_CORNER.lib`. A plan that says `characterise = "sample"` (CI)
characterises its sample alone, writes the sample, and times its stages and paths with the
committed whole library in the folder that `timing` names. The worker count defaults to the number
of cores, capped at one worker for each 2 GB of memory. Each worker has its own run folder under
`build/run/` with a copy of the kit's `.spiceinit`. Results are cached under `build/cache/` by the
SHA-256 of the deck, every file it reads and the ngspice version, so a second run of an unchanged
plan starts no ngspice. An entry that no longer parses is discarded with a warning and simulated
again.

Every deck of a run goes to one pool. The input edge, the arcs, the constraints of each sequential
cell, the wire stages and the paths each run in a thread of their own and hand their decks to the
pool, and each free worker takes the waiting deck with the most transients. A part waits only for
what it needs: the arcs and the wire stages for the input edge, and the timing of stages and paths
(not their ngspice decks) for the library. Each part prints its log in one piece when it ends. Every
run prints a line for each finished deck, how many transients it started, how many came from the
cache and how many were never started because their deck failed first, and the worst unseen-point
error of every table. When the libraries are written, and again at the end, it prints the wall
time, the CPU time of its child processes and the share of the workers that they kept busy, for
example (run full-e0316739be-20261223)

    characterisation at typ_1p20V_25C: 524.4 s wall, 3562.1 s CPU in child processes, 84.9% of 8 workers busy

`build/headtail --help` lists the commands.

`build/headtail map-check LIBERTY DESIGN.v --top NAME` has Yosys map a design to a Liberty with
`dfflibmap` and `abc` (the script is `yosys/map.ys`) and passes only when Yosys reports no error and
the mapped netlist holds at least one cell, every cell comes from that Liberty and no pin is tied to
a constant. The log and the netlist after each step are kept in `build/map/`. A failure names the
Liberty and the cells that Yosys left unmapped, for example `$_DFF_PN0_ 4 (flop on the rising edge
of C, cleared to 0 at once while R is low)` for the shift register against a Liberty without the
reset flop. The CI maps `tests/cases/yosys/shift_register.v`, four stages cleared by `rst_n`, to
the committed whole library, where it maps onto a reset flop and needs no logic cell, so `abc` has
nothing to do. The sample's only flop is `sg13g2_sdfbbp_1`, whose `next_state` is a scan mux, and
Yosys 0.69's `dfflibmap` infers no such flop ("dffs with async set or reset are not supported"), so
the shift register cannot map to the sample, which `signoff/pending` lists. CI maps
`tests/cases/yosys/scan_chain.v`, four `sg13g2_sdfbbp_1` in a scan chain and a `sg13g2_buf_4` on
the output, to the sample and to the whole library instead. Note that while the Liberty's only combinational cells are buffers, ABC cannot read it as a
cell library and Yosys warns that its SCL conversion failed. The check counts these warnings in
its pass line, and a design with logic fails there with an ABC error.

`build/headtail check-pending signoff/pending` prints the pending list and fails if an accuracy
row (kit median, unseen points, timed paths, wire models, energy) stands on it.

`build/headtail same-run plans/ci.toml` checks that the committed files come from one run of the
main job on a committed tree. Every Liberty under `liberty/` (the whole library and the sample under
`liberty/sample/`) and every report under `reports/` must name a run in its `Generated by` line, and
so must every `path:` row of a path outside the CI plan, at the end of its reason. The check fails
when one of them names no run, names a run of a tree with uncommitted changes (`+changes`) or
outside git (`uncommitted`), or names another run than the rest, so a sample regenerated alone
cannot stand beside an older whole library. A run name is the plan, the first ten hex digits of the
commit and the date, for example `full-ca9c167a36-20261223`. CI runs it after the pending check.

## Wire stages

A wire stage is a driver, a wire and the A pin of `sg13g2_buf_4` as receiver, with the input edge
of the combinational sweeps (below) at the driver's input. The `[stages]` table of a plan names the drivers, lengths, input slews and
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
`sg13g2_buf_4` with 1000 um of `metal5`, a 30 ps input edge and a rising output, for example, the
stage delay under `dmp_ceff_elmore` is within 1.3 ps of ngspice while the driver slew is 8.7 ps
short (run full-ca9c167a36-20261223).

The trust length of a driver and family is the longest length of the plan's grid up to which every
stage holds on both edges and every input slew. A stage that misses stands in `signoff/pending`
as `stage:DRIVER/FAMILY/LENGTH`. Its row names every figure and edge that misses on any input
slew, and then the worst with its input slew, both sides and the run, for example

    stage:sg13g2_buf_8/lowcap/1000um  misses receiver_slew/rise receiver_slew/fall; worst: receiver slew, falling output, 30 ps input edge, ...

The figures are `stage_delay` and `receiver_slew`, and the edge is that of the driver output. A
stage beyond the first miss that holds again is reported as holding and not listed. The run writes
the rows to `build/report/PLAN/stage_rows.txt`, and

    build/headtail copy-rows stage build/report/full/stage_rows.txt signoff/pending

replaces the `stage:` rows of the list with them. The stage check fails the run when a stage
misses and is not listed, when a listed stage misses on a figure or edge that its row does not
name, when a figure that its row names holds, when a listed stage holds on every figure, when a
listed stage was not measured by the run, and on a row whose key or named figures it cannot read.

Stages follow the drop rule of paths. A stage whose driver or receiver is not in the library it is
timed with is not timed. The run names it in its log and in the report, and the cell's
`library:liberty:CELL/CORNER/present` row must stand in the pending list, or the stage check
fails. A row of the left-out stage itself fails as well, because the stage stands under its
cell's row. The other stages are timed as usual. The full plan gave these trust
lengths (run full-ca9c167a36-20261223).

| driver | family | trust length | first miss | holding beyond it |
|---|---|---|---|---|
| `sg13g2_buf_4` | `lowcap` | 300 um | 500 um | 700 um |
| `sg13g2_buf_4` | `metal5` | 300 um | 500 um | 1000 um |
| `sg13g2_buf_8` | `lowcap` | 500 um | 700 um | - |
| `sg13g2_buf_8` | `metal5` | 700 um | 1000 um | - |

Every one of the seven listed stages misses on its receiver slew, and no stage delay misses. The
row of `sg13g2_buf_8` on 1000 um of `lowcap` names both edges. Its rising receiver slew is 3.51 ps
(7.4%) pessimistic with the 30 ps input edge, against 2.38 ps allowed (run
full-ca9c167a36-20261223). Before rows named every miss, that row named only the falling edge. On the
falling edge OpenSTA is pessimistic (by 2.7 to 5.9 ps, on `lowcap` from 700 um and on `metal5` at
1000 um with `sg13g2_buf_8`), because the single Elmore pole rises more slowly than the far end of a
distributed line. On the rising edge of `sg13g2_buf_4` at 500 and 700 um it is optimistic by 2.2 to
4.8 ps, since the receiver's pin capacitance is now taken between the slew thresholds at a 40 ps
edge, which is less than the pin takes under the slow edge at the end of a long wire. With the
whole-swing capacitance of run full-6b4f494546-20261222 the trust lengths of `sg13g2_buf_4` were
500 um on `lowcap` and 1000 um on `metal5`. `build/report/PLAN/wire_stages.md`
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
`metal5` with a 30 ps input edge its rising net delay is 23.9 ps against 25.7 ps in ngspice (run
full-ca9c167a36-20261223).

`tests/faults/spef_kilohms.patch` prints the resistances of one net, `sg13g2_buf_4` on 1000 um of
`metal5` with the 30 ps ramp, in kilohms under the ohm header. Its `[[fault]]` entry in
`signoff/headtail.toml` runs the CI plan's stage check on a faulted copy, which must fail on that
stage alone.

## Paths

A path is a launch flop whose Q drives a driver's input, the driver's wire, and the D pin of a
capture flop, with one ideal clock on both flops. So far the launch and capture flops are
`sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2` and `sg13g2_sdfbbp_1`, whose SCE and SCD are tied low and SET_B
and RESET_B high. The `[paths]` table of a plan names the launch and capture
flops, the clock slew and period, the segment count, and either drivers and lengths that are
crossed with every family (the full plan, 50 to 1000 um, 306 paths) or a fixed list of drivers,
families and lengths (the CI plan, seven paths and their twins). An entry of the list may name its
own `launch` or `capture` flop, and otherwise it takes every flop of the table. The CI list holds
four paths launched and captured by `sg13g2_dfrbp_1`, one launched by `sg13g2_dfrbpq_2`
(`sg13g2_buf_8` on 250 um of `lowcap`), one captured by it and one captured by `sg13g2_sdfbbp_1`
(each `sg13g2_buf_4` on 1000 um of `metal5`). Every wired path
brings its zero-length twin, with the same cells and the driver output on the capture pin. The
full plan holds 250 um as well, so that every CI path is one of its paths.

The stronger Q of `sg13g2_dfrbpq_2` drives the driver's input with a faster edge, so
`reports/paths.md` sets the driver stages of each launch flop side by side. In run
full-eec06e0b5c-20261223 its Q reaches A of `sg13g2_buf_8` in 28.9 ps rising and 25.0 ps falling,
against 44.0 and 33.0 ps from `sg13g2_dfrbp_1`, and the rising driver stage of `sg13g2_buf_8` is
1.7 to 3.9 ps below ngspice, inside the stage bound, where the same stage launched by
`sg13g2_dfrbp_1` misses by 5.3 to 8.1 ps. The slower edge of `sg13g2_dfrbp_1` stalls in the
larger input of `sg13g2_buf_8` (R39 of the design review), and the faster one hardly does. On the
zero-length twin into `sg13g2_buf_8` its launch stage is 1.24 ps (0.7%) above ngspice rising and
1.10 ps (0.6%) falling. The paths launched by it still miss the capture-pin slew on the wires of
500 um and longer that the wire stages list, as those launched by `sg13g2_dfrbp_1` do, and all 60
`path:` rows stand in `signoff/pending`.

`build/headtail run` times the paths after the wire stages, and `build/headtail paths PLAN` times
them again from the library already built. A path whose cells are not all in the library it is
timed with is left out before any view is written, and the run fails unless that cell's
`library:liberty:CELL/CORNER/present` row is on the pending list. One Verilog netlist, one SDC
(the clock on port `clk` with its period and `set_clock_transition`, and the launch D inputs) and
one SPEF from the wire stages' writer hold every path, and `sta/time_paths.tcl` times them under the
same five calculators, failing on any warning.

`decks/path.sp` holds every length of one launch flop, driver, family and capture flop, and twins
get a deck of their own. Its circuit and stimulus are in `decks/path_circuit.inc`, which the setup
decks below share. The kit's plain netlists of the three cells are joined by the ladder, and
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
| setup slack | see below | | 28 ps, an accuracy gate |
| driver delay, driver slew, net delay | the split at the driver output | | none |
| setup time | see below | | none |

Each launch edge is captured one clock period T after it, and the setup slack is the margin by which
that capture edge can move earlier. `decks/path_setup.sp` is the path deck's circuit and stimulus with
the capture flop on a clock of its own (`cclk`), one deck for each launch edge of a path deck's
group. The capture clock stores the old value 1.5 ns before the launch and then stays low until the
capture edge, as in the characteriser's setup decks. Each point first runs the path with no capture
edge and measures the capture pin's 50% crossing. It then bisects the capture edge against that
crossing with the characteriser's setup window (-100 to 400 ps), search and criterion, in the
control text of `decks/bisection.inc`. The first path of a deck searches the whole window, and
each later one starts from a bracket around the setup of the path before it. Q of the capture flop must take the new
value with at most 10% more clock-to-Q than with a 2 ns setup. A trial decides from Q before the
edge and at the end, prints Q's extreme, measures crossings only when its levels pass, and prints one
`HC try` line, so a failing trial prints no `Error` or `failed` and any such line still fails the deck.
The first path of a deck costs 14 transients for each edge (the arrival run, the reference, both
ends of the window and 10 halvings), a later one about 8.

| side | setup slack | setup time (reported) |
|---|---|---|
| ngspice | T less the latest capture edge that fails, which is the setup deck's arrival (capture pin 50% less launch CLK 50%) plus the last failing setup | the last failing setup, its capture CLK 50% less the capture pin's 50% |
| OpenSTA | the capture edge (data required time plus the setup margin, which must be T) less the setup time less the arrival | the setup margin that OpenSTA interpolates in the Liberty table |

The slack is held to the flop class's 28 ps of `spec/bounds.toml`, which is what the gated figures
allow on the longest CI path (10.2 ps in the launch stage, 8.6 ps in the driver stage, 7.0 ps in the
setup table and 1.9 ps for the table's change over the capture-pin slew bound). Every run takes
that sum again from OpenSTA's figures on its own Liberty, for each capture flop on its wired path
with the latest arrival, prints it (`slack bound of ...`) and gives it in `reports/paths.md`. In
run full-50fa8c8a33-20261223 the longest paths are launched by `sg13g2_sdfbbp_1`, whose CLK to Q is
299.7 ps, and the sum is 31.90 ps into `sg13g2_dfrbp_1`, 32.00 ps into `sg13g2_dfrbpq_2` and
32.42 ps into `sg13g2_sdfbbp_1` (14.98 ps for the launch stage, 7.52 for the driver stage, 7.84 for
the setup time of 156.9 ps and 0.385 ps per ps over 5.39 ps of capture-pin slew, 2.07 ps). So a
slack miss can occur there while every gated figure holds. The 28 ps is not raised, and the
measured slack error stays well inside it: at most 17.15 ps into `sg13g2_sdfbbp_1` and 15.36 ps into
`sg13g2_dfrbp_1`, both `sg13g2_buf_8` on 1000 um of `metal5` launched by `sg13g2_dfrbp_1`. A setup deck that
fails leaves its paths without a slack, and each of them fails the path check by name.

An ngspice crossing against the launch edge is a miss whatever its value. A path that misses the
arrival or the setup slack bound fails the run and CI, and is never listed. A path that misses a stage figure stands in
`signoff/pending` as `path:LAUNCH/DRIVER/FAMILY/LENGTH/CAPTURE` (or `.../twin/...`), and its row
names every figure and edge that misses, for example `misses q_slew/rise q_slew/fall; worst: ...`.
The path check fails on an unlisted miss, on a listed path that holds, on a listed path of the plan
that the run did not measure, and on a listed path that now misses a figure its row does not name
or holds on one it names. A run judges the rows of the paths that it timed, and CI times only the
CI plan's paths. The rows of the other paths come from the main job together with the committed
Liberty, and `headtail same-run` fails CI unless each of them names the run that wrote that
Liberty. The rows are written to `build/report/PLAN/path_rows.txt` and copied with
`build/headtail copy-rows path build/report/full/path_rows.txt signoff/pending`.

In run full-ca9c167a36-20261223 every arrival holds (-6.1 to +2.1 ps, within 1.9%) and every setup slack
holds (below), and 23 of the 34 paths miss a stage figure and are listed: the driver stage on 17,
the slew at Q on 17, the slew at D on 14 and the wire delay on 3, while the launch stage holds on
all of them (+0.5 to +2.0 ps). The slew at Q is within 0.12 ps with `sg13g2_buf_4` and 0.3 to
2.4 ps small with `sg13g2_buf_8`, and OpenSTA's driver stage of `sg13g2_buf_8` is up to 8.1 ps
(8.2%) faster than ngspice's. In run full-da850d89ca-20261222, with the whole-swing pin capacitance
and a straight-ramp input edge, all 34 paths missed, the slew at Q by up to 5.7 ps (17%).
`reports/paths.md` gives every path and edge with both sides.

With the pin capacitance taken between the slew thresholds (run ci-6a4858c434-20261223, the CI
paths, against the same paths timed with the Liberty of run full-4a374421ec-20261222),
the figures below changed under `dmp_ceff_elmore` (OpenSTA less ngspice, in ps). The two
libraries differ only in the input pins' capacitance and edge energy.

| figure | driver | rising launch, before | after | falling launch, before | after |
|---|---|---|---|---|---|
| launch stage | `sg13g2_buf_4` | +3.54 | +0.42 | +4.10 | +1.14 |
| launch stage | `sg13g2_buf_8` | +7.33 | +1.79 | +6.79 | +1.61 |
| slew at Q | `sg13g2_buf_4` | +3.38 to +3.41 | +0.05 to +0.08 | +2.81 to +2.86 | -0.08 to -0.03 |
| slew at Q | `sg13g2_buf_8` | +4.86 to +4.89 | -2.50 to -2.47 | +5.64 to +5.67 | -0.40 to -0.36 |
| driver stage, twin | `sg13g2_buf_4` | -3.37 | -5.52 | -1.46 | -3.23 |
| driver stage, twin | `sg13g2_buf_8` | -5.85 | -9.41 | -2.91 | -5.74 |

In that run the slew at Q held except on the rising launch into `sg13g2_buf_8`, which misses by 0.29 ps
(2.21 ps allowed). OpenSTA's driver stage was 1.4 to 3.8 ps further below ngspice than before on
every path and edge, because its slew at Q and the capture pin's capacitance are both smaller, and
it missed on five of the six CI paths (all but `sg13g2_buf_4` on 1000 um of `metal5`). The
excess slew at Q had hidden part of that error. Every arrival still holds (-11.1 to -2.1 ps,
within 3.7%).

The run also writes error histograms of the gated figures under the sign-off calculator, one for
each family, length and figure over the paths and launch edges, in 0.5 ps bins. They go to
`build/report/PLAN/histograms.csv`, and gnuplot draws one picture per family with the lengths side by
side (`histogram_FAMILY.png`, not committed). `paths.md` links the pictures and gives each
histogram's count, median and worst.

In run full-ca9c167a36-20261223 every setup slack holds under `dmp_ceff_elmore`, with errors from -0.8 to
+15.2 ps; the worst is `sg13g2_buf_8` on 1000 um of `metal5`, rising launch. In run
full-500c55393d-20261223, timed with the whole-swing Liberty of run full-4a374421ec-20261222, the
errors ran from -2.4 to +14.5 ps. The worst is `sg13g2_buf_4` on 1000 um of
`metal5` with a rising launch, where OpenSTA's slack is 14.5 ps too large, because its arrival is
1.8 ps early and its setup time 12.7 ps short. The slack error grows with length on every driver and
family, because the flop needs more setup behind a long wire than the setup table gives for a ramp
of the same 20% to 80% time (D at the far end of a resistive wire is no ramp). At the D slew that the
setup deck measured, its setup holds to the table's own bound (5% or 2 ps) on every edge up to
500 um, and stands above the table on 12 of the 68 path edges at 700 and 1000 um, by 6.4 to 12.4 ps
(5.4% to 8.9%). The largest of these is more than the 7.0 ps that the bound's derivation gives the
table. The other calculators put their worst slack error on the same path, from 10.3 ps (`arnoldi`)
to 16.7 ps (`dmp_ceff_two_pole`).

`tests/faults/wire_on_qn.patch` joins the driver input of the 250 um `metal5` path to the launch
flop's Q_N, and `tests/faults/spef_kilohms.patch` also prints the net of the 1000 um `metal5` path
of `sg13g2_buf_4` in kilohms. Their `[[fault]]` entries run the CI plan's path check on a faulted
copy, which must fail on that one path.

## Sign-off

The main job writes two libraries in one run, and both are committed and name that run: the whole
library `liberty/headtail_typ_1p20V_25C.lib`, every cell of `plans/full.toml`, and the CI sample
`liberty/sample/headtail_typ_1p20V_25C.lib`. The sample is the list `[library] sample` of
`plans/ci.toml`, one cell for each kind of characterisation code: `sg13g2_buf_4` (combinational
arcs, CCS tables, the input edge) and `sg13g2_sdfbbp_1` (the flop code, whose clear, preset and scan
mux run every branch of it). CI characterises the sample
alone and times the wire stages and its paths with the committed whole library, because they use
`sg13g2_buf_8`, which is outside the sample. Their ngspice side needs no Liberty.

`signoff run signoff/headtail.toml` judges the sample that CI has just built against fresh ngspice
runs and the kit's tables, compares it with the committed sample (`[[rebuilt]]`), and plants the
faults. `signoff run signoff/library.toml` judges the committed whole library, every cell of the
main job, and the cells not built yet stand in `signoff/pending` as
`library:liberty:CELL/typ_1p20V_25C/present`. CI runs both whole and fails when either ends in
anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. Both include the locked
`signoff/headtail.limits.toml`, and the project reads its bounds from the locked
`spec/bounds.toml`. These are copies of the specification's, made with

    rsync -rl --exclude pending ../shared/lock/ .

and are never edited.

The two libraries, `reports/wire_stages.md`, `reports/paths.md` and the `stage:` and `path:` rows
of `signoff/pending` come from run full-50fa8c8a33-20261223, the main job (`bash scripts/main.sh`)
on a clean clone of commit 50fa8c8. It simulated the clear and preset arcs again (1589.6 s of CPU,
246.4 s wall), because they
now take the input edge, and took every other transient from the cache of run
full-206db88c68-20261223 of commit 206db88, which took its own from runs and trials of the same
decks. Run full-7971e5fc54-20261223 (the main job on a clean clone of 7971e5f, 5557 transients
started in 985.6 s on 8 workers, 96.5% busy) wrote the rows of the new paths through
`sg13g2_sdfbbp_1`, and 0542892 added them to the pending list, so that the main job judges
every path against its row. The main job judges 306 paths, and 157 miss a stage figure and are
listed. To renew them, run the
main job on a committed tree, copy both libraries and the two reports from `build/`, copy the
rows with `headtail copy-rows`, and commit them together.

## Continuous integration

`.ci/run` calls `scripts/test.sh`. It installs what is missing, builds, runs the unit tests, runs
the CI plan, maps the shift register with Yosys to the committed whole library and the scan chain to
the sample just written and to the whole library, runs `check-pending` and `same-run`, and runs `signoff` on both configurations.
The architecture gives CI 60 minutes on 8 cores and a budget for each stage. A clean clone of
commit 8dfb922 with an empty HOME took 695 s in all (run ci-8dfb92205c-20261223 of the CI plan).

| stage | budget on 8 cores | taken |
|---|---|---|
| packages, build, unit tests | 4 min | 171 s, of which 119 s for the unit tests |
| characterisation of the sample, the wire stages and the CI paths, in one pool | 16, 1 and 5 min | 348.7 s |
| Yosys mapping, own checks, `signoff run` on the sample with its faults and on the whole library | 1, 4 and 3 min | 3 s, 159 s (149 s of it the three faults) and 12 s |

Every deck of a run now shares one pool, and the constraint searches start from their neighbours.
These are the transients and the share of the workers kept busy before and after.

| | before | after |
|---|---|---|
| two-dimensional constraint table, grid and unseen points | 325 | 209 to 221, and 13 for the fine-step check |
| pulse-width sweep, grid and unseen points | 169 | 108 to 124, and 13 |
| constraints of `sg13g2_dfrbp_1`, 9 Liberty tables | 2795, 311 a table | 2012, 224 a table |
| path setup searches of the full plan, 68 points | 952 | 602 |
| main job | 4863 transients in 710.3 s (run full-ca9c167a36-20261223) | 3730 transients in 525.3 s (run full-e0316739be-20261223) |
| main job, characterisation, CPU over wall times 8 workers | 81.3%, 3501 s over 538.2 s | 84.9%, 3562.1 s over 524.4 s |
| CI plan | 4051 transients in 564.4 s (run ci-6f2ef43a76-20261223) | 3092 transients in 348.7 s (run ci-8dfb92205c-20261223) |
| CI plan, characterisation, CPU over wall times 8 workers | the main job's 81.3% (below) | 83.3%, 2325.2 s over 348.7 s |

With `sg13g2_dfrbpq_2` and the 136 paths that cross both flops, the main job started 8312
transients in 979.6 s, 7436.9 s of CPU and 94.9% of 8 workers busy (run full-f3e4c7fb1e-20261223).

The before figures of the characterisation come from run full-6f2ef43a76-20261223, the main job
on a clean clone of commit 6f2ef43 with every deck phase after phase, measured from the CPU time of
its finished child processes when it wrote the Liberty. The old CI plan characterised the same
three cells with the same decks, so that share stands for both. The after figures of the tables,
the path setup searches and the main job come from run full-e0316739be-20261223, and those of
the CI plan from run ci-8dfb92205c-20261223. They include the wire stages and the paths, which
now run in the same pool while the cells are characterised. The arcs then set the end of the
run, because their refinement passes follow one another and their short decks wait behind the
long constraint decks.

The characterisation row of the budget does not hold yet for the sample that the architecture
plans, `sg13g2_buf_4`, `sg13g2_sdfbbp_1`, `sg13g2_dllrq_1` and `sg13g2_slgcp_1`. Counting the
constraints that these cells need (setup and hold of every data, scan and enable pin on both
edges, recovery and removal of every clear and preset, and the pulse widths, about 30
two-dimensional tables and 10 pulse-width sweeps) at the measured 227 and 130 transients with
their fine-step checks gives about 8100 transients, and their arcs, capacitance and leakage about 2000 more, scaled from those of
`sg13g2_dfrbp_1` (697) by their arcs and pins. At the 0.75 s of CPU that a transient took in the
CI run above and 83% of 8 workers, that is about 19 minutes against the 16 of the table, so
`budget:ci-characterisation` stays in `signoff/pending` with these figures. The counts of each
new cell are to be measured before it joins the sample.

## Source layout

Each folder under `src/` includes only folders on its own floor or below, in the order of the
Layout table of the architecture (from the bottom `kit`, `plan`, `report`, `spice`, `wire`,
`liberty`, `characterize`, `sta`, `stage`, `path` and `app`). The unit test
`Layout.NoFolderIncludesOneAboveIt` fails on an include that reaches a floor above its file's own,
or a folder that the table lacks.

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

### Input edge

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

The Liberty holds it as the `normalized_driver_waveform` named `input_edge` over the slew index,
and the buffers' A pins name it in `driver_waveform_rise` and `driver_waveform_fall`. So do the
flops' clear and preset pins, whose arcs are characterised with it too, because `signoff` drives
every pin with `[models] waveform`. With a ramp, the table of SET_B to Q_N of `sg13g2_sdfbbp_1` fell
2.5 ps (11.4%) below `signoff`'s ngspice at 160 ps and 0.5 fF in run ci-2dd63b9641-20261223. The
flops' clock and data pins are characterised with ramps, because the paths' clock is an ideal ramp. `signoff/headtail.toml`
and `signoff/library.toml` give `signoff` the same points as `[models] waveform`, and a unit test
checks both against a fresh run of the deck. OpenSTA 3.1.0 reads the group without a warning and warns on a malformed row, but
none of its five delay calculators uses it, so the shape reaches OpenSTA through the tables alone.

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
the 4.5 fF of `sg13g2_buf_4` from which the shape is taken.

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
input pins of these arcs also carry a receiver model, described with the pin capacitance below.

`sta/ccs_use.tcl` shows that `prima` really simulated the CCS tables of an arc, because it falls
back to its table calculator without a message when a net has no parasitics or its slew or load
lies outside the current grid. It reads the `ccs_dcalc` and `ccs_measure` debug lines that
`prima` prints only for the nets it simulates, and it also fails when `prima` stopped before every
pin of the net crossed its thresholds, where 3.1.0 reports crossings left over from an earlier
net.

### Pin capacitance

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

`signoff` compares `capacitance` with its own charge over the swing within a factor of 1.35, and
its arcs check passes with this library. Its figures are 4.52 fF on A of `sg13g2_buf_4` (1.28
times our `capacitance`), 9.685 fF on A of `sg13g2_buf_8` (1.25 times), 3.748 fF on CLK (1.27
times) and 3.785 to 4.695 fF on RESET_B (0.98 to 1.22 times). On D it gives 0.965 to 1.031 fF,
below our 1.305 fF, which is 1.27 to 1.352 times its figure.

Combinational inputs also carry `receiver_capacitance1_rise`, `receiver_capacitance2_rise` and
their falling pair against input slew, from the pin's charge from the start of the input ramp to
its delay threshold and from there to the end of the ramp, at the smallest load. At 40 ps A of
`sg13g2_buf_8` has 7.04 and 9.03 fF rising. OpenSTA 3.1.0 reads the pin-level form without a
warning but does not use it, and `prima` takes the pin capacitance instead.

### Sequential cells

A flop's description under `cells/` gives its `ff` group and the role of each pin in the stimulus
(clock, data, an active-low clear and an active-low preset, and the tie levels of every other
input, which paths use too). Three flops are characterised: `sg13g2_dfrbp_1` with Q and Q_N,
`sg13g2_dfrbpq_2`, with Q alone and a stronger output stage, whose `ff` group names the inverted
state that no pin shows, and `sg13g2_sdfbbp_1`, with a scan mux in front of its master (SCE high
selects SCD), SET_B and RESET_B. Its `ff` group has `next_state : "(SCE&SCD)|(!SCE&D)"` and, because
the kit's Verilog model sets Q while both SET_B and RESET_B are low, `clear_preset_var1 : H` and
`clear_preset_var2 : L`. The program reads `next_state`, `clear`, `preset` and any `when` as Liberty
expressions (`src/plan/logic.cpp`), and a garbled one or one that reads a pin the cell lacks fails
the run with the cell and arc named.

The inputs that are neither the clock nor a clear or preset pin are the free inputs (D, SCD and SCE
of the scan flop). A clock arc is run in every side state that its `when` allows: each free input
that changes the stored bit, with the others at every level where they let it. A clear or preset
arc takes every level of the clock and the free inputs the same way. Each state is run at the
middle grid point and at the two slowest slews with the smallest load, and the state with the
largest sum of delays there is kept. The states of SET_B to Q_N of the scan flop tie at the middle
point (113.02 against 113.25 ps). `signoff` found that arc's slew at 160 ps and 0.5 fF 2.4 ps above
the table in run ci-ac7c0197b9-20261223, when the states were chosen at the middle point alone, and
still 2.5 ps above it in run ci-2dd63b9641-20261223, with the three points and the CLK high state
that `signoff` named. With SET_B driven by the input edge instead of a ramp (see Input edge), all 173
arcs items of the whole library of run full-50fa8c8a33-20261223 passed in a `signoff run
signoff/library.toml --only arcs,liberty,logic,reference`. For `sg13g2_sdfbbp_1` the six clock states of CLK to Q lie within 0.51 ps of each other
(312.68 to 313.19 ps at the middle point) and the 16 states of RESET_B to Q within 2 ps (run
full-0542892af2-20261223, whose log gives each state at the middle point). Every sequential deck first stores a known value with a priming
clock edge, because the operating point settles `sg13g2_dfrbp_1` at Q = !D, and a point whose
output is not at the expected level before the edge under test fails by value. The constraint
decks load every output the flop has with the smallest load of the index, and judge Q.

| deck | what it measures |
|---|---|
| `decks/seq_clock_arcs.sp` | `rising_edge` arcs CLK to Q and CLK to Q_N. D changes 1 ns after the priming edge and the first launch follows 2 ns later, then D returns and a second launch moves the output back, so one transient gives both edges. |
| `decks/seq_clear_arcs.sp` | the `clear` and `preset` arcs from an asynchronous pin, from the stored bit that the pin moves away from (a 1 for RESET_B, a 0 for SET_B), in the slowest side state, the pin driven by the input edge (below) |
| `decks/seq_states.sp` | leakage of the states that the description lists (12 for `sg13g2_dfrbp_1`, 19 for `sg13g2_sdfbbp_1`, one of them with SET_B and RESET_B both low), each settled for 400 us because a flop's static current still falls for hundreds of microseconds after an edge, and pin capacitance at every slew of the first grid with the energy of edges that move no output, one state for each input |
| `decks/constraint.sp` | setup, hold, recovery, removal and minimum pulse width, below |

Internal energy of a clock or clear arc is the whole cell's, less leakage and the load's C V^2
on a rising output, and it stands on both Q and Q_N as `signoff` expects. The unit test
`FlopModels.ClearOfTheQOnlyFlopAgainstTheKitsVerilog` simulates the kit's Verilog model of
`sg13g2_dfrbpq_2` with Icarus Verilog, the module alone because Icarus cannot parse the other
modules' `specify` blocks. After a stored 1, Q stays low while RESET_B is low for every level and
edge of CLK and D, and the committed library's `ff` group of the cell says `clear : "!RESET_B"`.
`FlopModels.SetAndResetBothLowAgainstTheKitsVerilog` does the same for `sg13g2_sdfbbp_1` with
`tests/cases/verilog/sdfbbp_1_set_reset.v`. From a stored 1 and from a stored 0, SET_B and RESET_B
both low give Q = 1 and Q_N = 0, and releasing RESET_B first keeps the 1 while releasing SET_B
first brings back the 0. The description's `ff` group gives the same at every step, and the
committed library writes `clear_preset_var1 : H` and `clear_preset_var2 : L`. The leakage state
with both low checks the transistor netlist against the same two levels.

The energy of an input edge that moves no output is taken with D and SCD of the scan flop selected
and the clock high, where the edge stops at the closed master latch. With the clock low the master
follows D, and D came to 20.98 fJ for both edges, outside the 1.35 factor of the range that `signoff`
measured, -0.65 to 11.72 fJ (a `signoff --only arcs,liberty,logic` run on the sample of run
trial-7782b97b8e+changes-20261223, built from the uncommitted tree and not kept).

## Constraints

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

Every transient starts from a known state. A priming clock edge at 0.4 ns stores the old value
while D holds it, D changes 1 ns later, and the edge under test comes 3 ns after the priming edge,
so a reference with 2 ns of setup changes D exactly 1 ns after the priming edge. For recovery and
removal, RESET_B holds Q at 0 from the start, and SET_B holds it at 1 with D at 0. The recovery
and removal of the scan flop are each measured through both sides of the scan mux (SCE low, and SCE
high with SCD at D's level), because `signoff` found the SET_B removal with SCE high 8.2 ps longer
than the table of SCE low (62.08 against 53.89 ps at CLK 80 ps and SET_B 5 ps) in run
ci-ac7c0197b9-20261223 (CI on a clean clone of commit ac7c019). A setup or
hold of a free input is measured in each of its cases, a level for every other free input, and the
table takes the larger answer at each point. D of `sg13g2_sdfbbp_1` takes the tie levels (SCE and
SCD low), SCD takes SCE high and D low, and SCE takes D and SCD apart in both orders, so that it
stores either level. The bit stored before and after the edge under test comes from the `ff`
group's `next_state`, so the criterion below reads "the new value" of that case. Inputs are straight ramps whose full swing lasts
slew / 0.6. Q and Q_N each carry 0.5 fF, the first value of the load index, because the 10%
allowance on clock-to-Q is smallest at the smallest load and the tables then lean to the safe
side.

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
The scan flop took 9437 transients for its constraints (recovery and removal in two cases each): about
308 for a table of 16 points (134 on the grid, 81 for the refinement checks, 80 unseen and 13 for the
fine step), 114 to 136 for a pulse case, and 291 for the SET_B pulse with CLK high at the fine step
(counts of run full-0542892af2-20261223, before the cases of recovery and removal).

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

### Step of the bisection decks

A bisection decides pass or fail and needs no fine crossing time, so its transients take the plan's
`grid.bisection_step_limit_ps` at every slew instead of a tenth of the faster ramp, which gave
0.83 ps at the fastest slew, 5 ps.
`headtail step-limits PLAN --cell CELL --limits PS...` measures candidate limits. It bisects the
fastest and the slowest point (5 and 320 ps on both pins) of every sweep of the cell over its whole
window down to 0.031 ps, at each limit and at the 1 ps fine step, and prints every move and the
largest limit under which no constraint moves by more than 0.5 ps (`grid.step_agreement`). In run
full-step-limits-e0316739be-20261223 on `sg13g2_dfrbp_1` the largest move was 0.31 ps at 4 ps
(the CLK high pulse width with Q falling, at 5 ps), 0.92 ps at 8 ps (the CLK high pulse width with
Q rising, at 5 ps) and 1.28 ps at 16 ps (the rising `hold_rising`, at 320 ps, with 1.04 ps on the
falling one). At the fastest slew alone 16 ps would have passed (0.43 ps at most), but its moves at
the slowest slew rule it out, so the kept limit is 4 ps for every table.

Every run checks the limit again. The fastest point of every sweep is run at 1 ps over its whole
window, as the grid deck's first point is. A sweep whose constraint there moves by more than 0.5 ps
runs its grid, checks and unseen points again at 1 ps, because the larger step holds only where a
run at 1 ps shows that it moves nothing past the agreement. The SET_B pulse of `sg13g2_sdfbbp_1`
with CLK high moved by -0.98 ps at 5 ps and takes the fine step. The run prints one line for each sweep, for example
(run full-e0316739be-20261223)

    step sg13g2_dfrbp_1 min_pulse_width CLK low, Q rise at slews 5.00 ps and 5.00 ps: 134.77 ps at the 4.00 ps step limit, 135.25 ps at 1.00 ps, change -0.49 ps of allowed 0.50 ps -> ok

Both searches of that line end on the same lattice of 0.49 ps, so a true move of 0.03 ps can show
as one lattice step. The unit test `ConstraintStep.SlowestSetupAtTheBisectionStepLimitAgreesWithTheFineStep`
checks the slowest `setup_rising` point the same way.

An earlier subset, every second slew (5, 20, 80 and 320 ps) with 1 ns brackets, missed the bound
on `setup_rising` and on the falling `hold_rising` between clock slews of 80 and 320 ps (run
constraints-full-5ef2526004-20261222, worst 4.10 ps against 2.00 ps), and 4 points missed it on
the RESET_B pulse width between 5 and 80 ps (run ci-cc8dce1881-20261222, 6.07 ps against
5.62 ps).
