# headtail-paths

headtail-paths tells how far OpenSTA's timing of register-to-register paths through long wires
agrees with transistor-level ngspice on IHP SG13G2. A path is a launch flop, a driver, an RC wire
of up to 1 mm and a capture cell. We characterise the path cells from the kit's plain SPICE
netlists into our own Liberty, write Verilog, SDC, SPEF and ngspice decks for each wire stage and
each path, time them both ways, and report the errors. For each driver and wire family the report
gives the trust length, the longest wire up to which OpenSTA under its sign-off calculator
`dmp_ceff_elmore` holds the stage bound, and for each path the arrival, the stage figures and the
setup slack on both sides. The design is in the project's architecture document.

## Commands

Set up, build and run the main job (`plans/full.toml`), which characterises every cell, writes
both libraries and times every wire stage and path of the full plan:

    bash scripts/main.sh

Set up, build and pass the tests (this is what `.ci/run` calls):

    bash scripts/test.sh

Both install the Debian packages that are missing (CMake, a C++17 compiler, ccache, git, Eigen,
Boost, toml++, nlohmann-json, GoogleTest, OpenSSL, gnuplot), so they run as root or with sudo.
They also need these tools of the machine on `PATH`, which they do not install:

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| Yosys 0.69 | mapping a small design to the written Liberty |
| OpenSTA 3.1.0 (`sta`) | timing the wire stages and the paths, and the CCS use test |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the unit tests of the flops' clear, set and reset against the kit's Verilog models |

and `$PDK_ROOT` pointing at the process kits, with `ihp-sg13g2` below it.

## Run times

| command | 8 cores | 2 cores |
|---|---|---|
| `bash scripts/test.sh` on a clean clone | 645 s wall, 4264.9 s of CPU (commit ac6e6c8, CI plan run ci-ac6e6c8b38-20261224) | 2049 s wall, 4030.2 s of CPU under `taskset -c 0,1` (the same commit and run name) |
| `bash scripts/main.sh` from an empty cache | 3682.4 s wall, 27646.2 s of CPU (run full-892b790321-20261223) | not run; that CPU at the same 94% of the workers busy comes to about 4.1 hours |

Each `test.sh` run prints the CPU and wall time of every line of its budget at its end.

A second run of an unchanged plan takes its results from the cache under `build/cache/` and
starts no ngspice. The limits that CI and the main job are held to are in
[continuous integration](doc/continuous_integration.md).

## Results

A run writes everything under `build/`.

| file | contents |
|---|---|
| `build/lib/CORNER/headtail_CORNER.lib` | the whole library, written by the main job |
| `build/lib/sample/CORNER/headtail_CORNER.lib` | the CI sample, `sg13g2_buf_4` and `sg13g2_dfrbp_1` |
| `build/report/PLAN/wire_stages.md`, `wire_stages.csv` | every wire stage under every calculator, with the trust lengths |
| `build/report/PLAN/paths.md`, `paths.csv`, `histograms.csv`, `histogram_FAMILY.png` | every path and edge with both sides, and the error histograms |
| `build/report/PLAN/stage_rows.txt`, `path_rows.txt` | the `stage:` and `path:` rows of `signoff/pending` that the run wrote |

The main job's files are committed: the whole library `liberty/headtail_typ_1p20V_25C.lib`, the
sample `liberty/sample/headtail_typ_1p20V_25C.lib`, the reports `reports/wire_stages.md` and
`reports/paths.md`, and the rows in `signoff/pending`. Each names the run that wrote it, and
[sign-off](doc/signoff.md) tells which run that is and how to renew them.

## What is built

Everything built so far is at `typ_1p20V_25C`.

| part | described in |
|---|---|
| the drivers `sg13g2_buf_4` and `sg13g2_buf_8`, with CCS driver tables and an input edge from Q of `sg13g2_dfrbp_1` | [characterisation](doc/characterisation.md), [input edge](doc/input_edge.md), [CCS driver tables](doc/ccs.md), [pin capacitance](doc/pin_capacitance.md) |
| the flops `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2` and `sg13g2_sdfbbp_1` (the scan flop with set and reset), with their constraints | [sequential cells](doc/sequential_cells.md), [constraints](doc/constraints.md), [step of the bisection decks](doc/bisection_step.md) |
| the wire stages of both drivers on both families under five calculators, and their trust lengths | [wire stages](doc/wire_stages.md) |
| the paths launched and captured by the three flops, gated under `dmp_ceff_elmore`, with the setup slack of the flop class | [paths](doc/paths.md) |
| the Yosys mapping of small designs, the pending list and the provenance check | [commands](doc/commands.md) |
| the sign-off of the sample and of the whole library, with planted faults, and CI | [sign-off](doc/signoff.md), [continuous integration](doc/continuous_integration.md) |

These parts are not built yet, and each stands in `signoff/pending`.

| part | pending row |
|---|---|
| the latch `sg13g2_dllrq_1`, its paths and its setup slack class | `library:liberty:sg13g2_dllrq_1/typ_1p20V_25C/present`, `unbuilt:paths-other-cells`, `unbuilt:setup-slack` |
| the clock gate `sg13g2_slgcp_1`, its paths and its setup slack class | `library:liberty:sg13g2_slgcp_1/typ_1p20V_25C/present`, `unbuilt:paths-other-cells`, `unbuilt:setup-slack` |
| reduced wire models (Elmore, and pi with D2M) | `unbuilt:wire-models` |
| wire energy | `unbuilt:wire-energy` |
| CCS tables of the sequential arcs | `unbuilt:ccs-sequential` |
| an input edge for each driver | `unbuilt:driver-edge-per-driver` |
| the slowest side state at every point of a clock arc's table | `unbuilt:side-state-at-every-point` |
| the constraint search on a smooth margin | `unbuilt:margin-search` |
| the coupled bus | `unbuilt:coupled-bus` |
| repeaters on the longest wires | `unbuilt:repeaters` |
| low-supply corners | `unbuilt:low-supply-corners` |

The [design review findings](doc/design_review.rst) give the fix of each finding and the test or
run that covers it.

## Source layout

Each folder under `src/` includes only folders on its own floor or below, in the order of the
Layout table of the architecture (from the bottom `kit`, `plan`, `report`, `spice`, `wire`,
`liberty`, `characterize`, `sta`, `stage`, `path` and `app`). The unit test
`Layout.NoFolderIncludesOneAboveIt` fails on an include that reaches a floor above its file's own,
or a folder that the table lacks. `build/headtail --help` lists the commands, which
[commands](doc/commands.md) describes.
