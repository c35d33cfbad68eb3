# Paths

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

## Launch flops side by side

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

## Views and decks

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

The timing decks limit their transient step to the plan's `grid.path_step_limit_ps` (1 ps). At the 4
ps of `grid.step_limit_ps` a fast capture-pin edge reads slow, enough to move a slew across the
stage bound. On the falling launch of `sg13g2_dfrbp_1/sg13g2_buf_8/lowcap/700um/sg13g2_dfrbp_1`
ngspice gave a slew at D of 27.95 ps at 4 ps (run full-fdaac4b154-20261224) and 27.75 ps at 1 ps
(run full-6125345ad6-20261224), against 29.82 ps from OpenSTA and 2.00 ps allowed
(`PathCaptureSlew.SlewAtOneStepAgainstTheListedRow`). Every run times the paths into the plan's
first capture flop, twins included, again at half that step, and the path check fails when any stage
figure of either launch moves by more than `grid.path_step_agreement_ps` (0.1 ps). The run log gives
the largest change, here from run full-21557c7fa9-20261224:

    step paths: 102 paths into sg13g2_dfrbp_1 at the 0.50 ps step against 1.00 ps, largest change q_slew fall -0.030 ps at dfrbp_1_buf_4_lowcap_50um_dfrbp_1, allowed 0.10 ps -> ok

The setup decks below keep the 4 ps step. The slack they give rests on the latest failing capture
edge, which the search places after the capture pin's own crossing in the same transient, so a
shift of that crossing largely drops out of the slack.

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

## Setup slack

Each launch edge is captured one clock period T after it, and the setup slack is the margin by which
that capture edge can move earlier. `decks/path_setup.sp` is the path deck's circuit and stimulus with
the capture flop on a clock of its own (`cclk`), one deck for each launch edge of a path deck's
group. The capture clock stores the old value 1.5 ns before the launch and then stays low until the
capture edge, as in the characteriser's setup decks. Each point first runs the path with no capture
edge and measures the capture pin's 50% crossing. It then bisects the capture edge against that
crossing with the characteriser's setup window (-100 to 400 ps), search and criterion, in the
control text of `decks/bisection.inc` (see [constraints](constraints.md)). The first path of a deck
searches the whole window, and each later one starts from a bracket around the setup of the path
before it. Q of the capture flop must take the new value with at most 10% more clock-to-Q than
with a 2 ns setup. A trial decides from Q before the edge and at the end, prints Q's extreme,
measures crossings only when its levels pass, and prints one `HC try` line, so a failing trial
prints no `Error` or `failed` and any such line still fails the deck. The first path of a deck
costs 14 transients for each edge (the arrival run, the reference, both ends of the window and 10
halvings), a later one about 8.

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

## Path rows

An ngspice crossing against the launch edge is a miss whatever its value. A path that misses the
arrival or the setup slack bound fails the run and CI, and is never listed. A path that misses a
stage figure stands in `signoff/pending` as `path:LAUNCH/DRIVER/FAMILY/LENGTH/CAPTURE` (or
`.../twin/...`), and its row names every figure and edge that misses, for example
`misses q_slew/rise q_slew/fall; worst: ...`. The path check fails on an unlisted miss, on a listed
path that holds, on a listed path of the plan that the run did not measure, and on a listed path
that now misses a figure its row does not name or holds on one it names. A run judges the rows of
the paths that it timed, and CI times only the CI plan's paths. The rows of the other paths come
from the main job together with the committed Liberty, and `headtail same-run` fails CI unless each
of them names the run that wrote that Liberty (see [commands](commands.md)). The rows are written
to `build/report/PLAN/path_rows.txt` and copied with
`build/headtail copy-rows path build/report/full/path_rows.txt signoff/pending`.

## Results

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

In run full-ca9c167a36-20261223 every setup slack holds under `dmp_ceff_elmore`, with errors from
-0.8 to +15.2 ps, and the worst is `sg13g2_buf_8` on 1000 um of `metal5`, rising launch. In run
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

## Planted faults

`tests/faults/wire_on_qn.patch` joins the driver input of the 250 um `metal5` path to the launch
flop's Q_N, and `tests/faults/spef_kilohms.patch` also prints the net of the 1000 um `metal5` path
of `sg13g2_buf_4` in kilohms. Their `[[fault]]` entries run the CI plan's path check on a faulted
copy, which must fail on that one path.
