# Sign-off

The main job writes two libraries in one run, and both are committed and name that run: the whole
library `liberty/headtail_typ_1p20V_25C.lib`, every cell of `plans/full.toml`, and the CI sample
`liberty/sample/headtail_typ_1p20V_25C.lib`. The sample is the list `[library] sample` of
`plans/ci.toml`, one cell for each kind of characterisation code: `sg13g2_buf_4` (combinational
arcs, CCS tables, the input edge) and `sg13g2_dfrbp_1` (clock, clear and data arcs, setup, hold,
recovery, removal and pulse width). The sample is fixed for good and does not grow with the
library, so the latch and the clock gate will not join it when they are built. CI characterises
the sample alone and times the wire stages and its paths with the committed whole library, because
they use `sg13g2_buf_8`, `sg13g2_dfrbpq_2` and `sg13g2_sdfbbp_1`, which are outside the sample.
Their ngspice side needs no Liberty. How CI still covers the code that only the cells outside the
sample run is described in [continuous integration](continuous_integration.md).

## The two configurations

`signoff run signoff/headtail.toml` judges the sample that CI has just built, `sg13g2_buf_4` and
`sg13g2_dfrbp_1`, against fresh ngspice runs and the kit's tables, compares it with the committed
sample (`[[rebuilt]]`), and plants the faults. `signoff run signoff/library.toml` judges the
committed whole library, every cell of the main job, and the cells not built yet stand in
`signoff/pending` as `library:liberty:CELL/typ_1p20V_25C/present`. CI runs both whole and fails
when either ends in anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. Both include the locked
`signoff/headtail.limits.toml`, and the project reads its bounds from the locked
`spec/bounds.toml`. These are copies of the specification's, made with

    rsync -rl --exclude pending ../shared/lock/ .

and are never edited.

Besides `signoff`, the project runs checks of its own, which fail CI when they miss: the stage
check, the path check, the unseen points, the Yosys mapping, the pending list and the provenance
check (`headtail same-run`, see [commands](commands.md)).

## Planted faults

Each `[[fault]]` of `signoff/headtail.toml` applies a patch under `tests/faults/` to a copy of the
project, builds the patched copy with `bash tests/faults/build.sh TARGET` and runs one check of the
CI plan or one unit test, which must fail with the text that the entry's `says` gives.

| fault | patch | check | must fail on |
|---|---|---|---|
| `spef_kilohms` | `tests/faults/spef_kilohms.patch` | `headtail stages plans/ci.toml` | `stage:sg13g2_buf_4/metal5/1000um` |
| `spef_kilohms_paths` | `tests/faults/spef_kilohms.patch` | `headtail paths plans/ci.toml` | `path:sg13g2_dfrbp_1/sg13g2_buf_4/metal5/1000um/sg13g2_dfrbp_1` |
| `wire_on_qn` | `tests/faults/wire_on_qn.patch` | `headtail paths plans/ci.toml` | `path:sg13g2_dfrbp_1/sg13g2_buf_4/metal5/250um/sg13g2_dfrbp_1` |
| `scan_side_sce_low` | SCE tied low where SCD launches in the clock arc deck | `ScanFlopOutsideSample.ClockArcThroughTheScanMux` | the SCD side state, whose Q does not move |
| `scd_setup_sce_low` | SCE tied low in the setup sweeps of SCD | `ScanFlopOutsideSample.SetupThroughTheScanMux` | the search of SCD's setup |
| `preset_arc_other_output` | the arcs from SET_B measured on the other output | `ScanFlopOutsideSample.PresetArcs` | the state check of SET_B to Q |
| `preset_recovery_on_reset` | RESET_B released instead of SET_B in the preset's recovery sweeps | `ScanFlopOutsideSample.PresetRecoveryAndRemoval` | the search of SET_B's recovery |

The first three patches are described with the [wire stages](wire_stages.md) and the
[paths](paths.md), and the last four with the code outside the sample in
[continuous integration](continuous_integration.md).
`tests/faults/build.sh` removes the CMake cache that the copy brought along, which names the
original tree, and rebuilds the copy's own `build/` with `scripts/build.sh`. That script builds
through ccache with the tree's root as `CCACHE_BASEDIR`, the project's own build as well as every
copy's, so each copy compiles only the files that its patch touches and takes every other object
from the project's build. `signoff` runs the clean copies of the faults side by side, so a cache
that only the first fault filled would serve none of them.

## Committed files and their run

The two libraries, `reports/wire_stages.md`, `reports/paths.md` and the `stage:` and `path:` rows of
`signoff/pending` come from run full-21557c7fa9-20261224, the main job (`bash scripts/main.sh`) on a
clean clone of commit 21557c7, which took every deck from the cache and started no ngspice. That
cache holds run full-12ce801978-20261224, made from an empty cache on a clean clone of commit
12ce801, run full-fdaac4b154-20261224 of commit fdaac4b, which ran the clear and preset arcs again
in every side state that they keep (3608 transients, 5952.3 s of CPU in 883.3 s of wall time), and
run full-6125345ad6-20261224 of commit 6125345, which ran the path timing decks at 1 ps and those of
the step check at 0.5 ps (408 transients, 6234.7 s of CPU in 1555.0 s of wall time, beside a CI run
on the same 8 cores). Run full-12ce801978-20261224 started 27439 transients and took 57577.6 s of
CPU in 7838.2 s of wall time (91.8% of 8 workers busy), 36053.1 s of it for the characterisation and
21506.8 s for the paths with their setup searches. Run full-892b790321-20261223, from an empty cache
too, took 27646.2 s for 23163 transients, and its paths took 12209.4 s, so the same decks cost about
twice the CPU on the later days. Either run is past the 5 CPU hours that the architecture allows the
main job, and `budget:main-job` stands in `signoff/pending` with these figures. No run of the
committed inputs from an empty cache was made. The main job judges 306 paths, and 146 miss a stage
figure and are listed.

## Renewing the committed files

The committed files must come from the same inputs as the code beside them, which the provenance
check holds by the digest in the library headers. So a change to `src/`, `decks/`, `sta/`,
`cells/`, `wires/`, `plans/`, `spec/` or `CMakeLists.txt` lands together with the files that the
changed code writes:

1. Commit the change, so that the tree is clean.
2. Run the main job, `bash scripts/main.sh`.
3. Copy `build/lib/typ_1p20V_25C/headtail_typ_1p20V_25C.lib` to `liberty/`,
   `build/lib/sample/typ_1p20V_25C/headtail_typ_1p20V_25C.lib` to `liberty/sample/`, and
   `wire_stages.md` and `paths.md` from `build/report/full/` to `reports/`.
4. Copy the rows with `build/headtail copy-rows stage build/report/full/stage_rows.txt signoff/pending`
   and `build/headtail copy-rows path build/report/full/path_rows.txt signoff/pending`.
5. Commit them together.

None of these files is an input, so the commit that holds them keeps the digest of the run.
