# headtail-paths

headtail-paths tells how far OpenSTA's timing of register-to-register paths through long wires
agrees with transistor-level ngspice on IHP SG13G2. A path is a launch flop, a driver, an RC wire
of up to 1 mm and a capture cell. The kit characterises the path cells from the kit's plain SPICE
netlists into its own Liberty, and will write Verilog, SDC, SPEF and ngspice decks for each path,
time both ways, and report errors, reduced wire models and wire energy. The design is in the
project's architecture document. What is built so far is the characterisation of the two drivers,
`sg13g2_buf_4` and `sg13g2_buf_8`, at `typ_1p20V_25C`. Every part not built yet stands in
`signoff/pending`.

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
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |

and `$PDK_ROOT` pointing at the process kits, with `ihp-sg13g2` below it.

## Running

`build/headtail run PLAN [--jobs N]` characterises the plan's cells at its corners and writes
`build/lib/CORNER/headtail_CORNER.lib`. The worker count defaults to the number of cores, capped
at one worker for each 2 GB of memory. Each worker has its own run folder under `build/run/`
with a copy of the kit's `.spiceinit`. Results are cached under `build/cache/` by the SHA-256 of
the deck, every file it reads and the ngspice version, so a second run of an unchanged plan starts
no ngspice. Every run prints how many transients it started and how many came from the cache,
and the worst unseen-point error of every table.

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
the capture cells and launch flops are characterised and the allowances can be checked against
their own figures. Each table is refined where a point 0.37 of the way across an interval misses
5% or 2 ps, and the final check uses the points 0.71 of the way across. The run prints the
worst error of that check for every table and leaves out of the library a cell that misses.
