# Continuous integration

`.ci/run` calls `scripts/test.sh`. It installs what is missing, builds, runs the unit tests, runs
the CI plan, maps the shift register with Yosys to the sample just written and to the committed
whole library and the scan chain to the whole library, runs `check-pending` and `same-run`, and
runs `signoff` on both configurations (see [sign-off](signoff.md)). It fails when any of these
fails.

## Budget

The architecture (section Continuous integration) asks that CI end within 60 minutes on the
machine that runs it, which can have as few as 2 cores. So CI is held to a budget in CPU minutes,
which do not depend on the core count, and `.ci/run` prints the CPU and wall time of each line of
the budget.

| line | budget, CPU minutes | 8 cores, CPU and wall | 2 cores, CPU and wall |
|---|---|---|---|
| build and unit tests | 12 | 885.8 s, 146.7 s | 774.4 s, 391.5 s |
| characterisation of the sample at one corner | 30 | 2417.6 s, 410.4 s | 2366.7 s, 1474.2 s |
| wire stages of the full plan's grid and the CI plan's paths with their setup searches | 10 | 569.5 s, 233.7 s | 555.3 s, 1069.6 s |
| Yosys mapping and own checks | 2 | 0.4 s, 0.4 s | 0.6 s, 0.6 s |
| `signoff run` on the sample with its faults, and on the whole library | 16 | 389.9 s, 84.9 s | 332.1 s, 181.5 s |
| total | 70 | 4264.9 s in 645 s | 4030.2 s in 2049 s |

Both columns come from clean-clone runs of `.ci/run` on commit ac6e6c8, the second under
`taskset -c 0,1` (its CI plan is run ci-ac6e6c8b38-20261224 in both). The stages and paths overlap the characterisation
in one pool, so their wall times overlap too. The lines that miss stand in `signoff/pending` as
`budget:ci-build-and-unit-tests` and `budget:ci-characterisation`. The stage and path line sits at
its budget and missed in the run of commit e5f366e (627.5 s of CPU on 8 cores), so it stands there
too, as `budget:ci-stages-and-paths`.
The characterisation is mostly the constraint tables of `sg13g2_dfrbp_1`, which the search on a
smooth margin (`unbuilt:margin-search`) is to cut.

## Faults through ccache

Every fault of `signoff` builds a patched copy of the project. Since `scripts/build.sh` and
`tests/faults/build.sh` both build through ccache with the tree's root as base folder and the
same `build/` folder, a copy compiles only the files that its patch touches (see
[sign-off](signoff.md)). We measured the three faults of the CI plan with `signoff run --only
faults` in a clean clone of commit bf472e8, with the fault scripts of commit e5f366e for the
second and third rows, after its CI plan had filled the ngspice cache.

| fault builds | faults | wall | CPU |
|---|---|---|---|
| each in its own `build/fault`, without ccache (the commands of commit 5b9e236) | 3 | 159.0 s | 1027.8 s |
| through ccache from the project's build | 3 | 38.7 s | 79.7 s |
| through ccache from the project's build | all 7 | 45.4 s | 241.0 s |

In the first clean-clone `.ci/run` of commit bf472e8 the faults built through ccache in
`build/fault`, where only a copy made after the first could hit, and the `signoff` line took
2241.3 s of CPU. `signoff` starts the clean copies of the faults side by side, so none of them
found the cache filled, and the faults now take their objects from the project's own build.

We measure a run on 2 cores with `taskset -c 0,1 bash .ci/run` on a clean clone, because `nproc`,
and so the worker count, follows the affinity mask. The same section asks that the main job take
at most 5 CPU hours from an empty cache, so that a change to the code can be rerun on any machine
in the same working session.

The sample is characterised at the typical corner alone. A corner added later joins
`signoff/library.toml`, which judges the whole library at every corner in every run, and does not
join the sample.

## Code outside the sample

CI characterises only `sg13g2_buf_4` and `sg13g2_dfrbp_1`, so by itself it cannot show that the
code still writes the cells outside the sample. Two things hold that instead.

The provenance check fails CI unless the digest in the committed library headers matches the
inputs of the commit under test (see [commands](commands.md)). A change to the code therefore
lands together with the library and rows that the changed code writes, and
`signoff run signoff/library.toml` judges that library whole.

The unit tests `ScanFlopOutsideSample.*` also simulate one point of each kind of
characterisation code that only `sg13g2_sdfbbp_1` runs, with the product's own decks, and compare
it with the committed whole library.

| test | point | against |
|---|---|---|
| `ClockArcThroughTheScanMux` | CLK to Q at 40 ps and 8 fF, with SCD launching (SCE high) and with SCE launching (D and SCD apart) | the committed delays and slews within 0.1 ps, and an own deck within 0.5 ps |
| `SetupThroughTheScanMux` | setup of SCD rising with SCE high and of SCE rising with D high and SCD low, at 80 ps on both pins | the committed tables within 1 ps |
| `PresetArcs` | SET_B to Q and to Q_N at 40 ps and 8 fF with CLK high, along the committed input edge | the committed delays and slews within 0.1 ps, and an own deck within 0.5 ps |
| `PresetRecoveryAndRemoval` | recovery of SET_B with SCE low and its removal with SCE high, at 80 ps on both pins | the committed tables within 1 ps |

In the committed library a swapped edge moves these figures by 36 to 48 ps, and in the same
probe SCE's other case moved its setup by 71 ps. For
each test a planted fault of `signoff/headtail.toml` swaps the case it guards (see
[sign-off](signoff.md)), and the test must then fail. To stay cheap, each constraint search runs in
a window of 16 ps around the committed value, so a search that moves by more than 8 ps fails at an
end of the window rather than printing its value. Note that these points cannot tell every case
apart. In a run of every state at these points with the product's decks, made once when the
tests were written and repeated by no test, the six side states of the clock arc lay within
0.51 ps of each other and the 16 states of the preset arcs within 0.20 ps, so a swap between two
states that both switch is not seen. The two SCE cases of SET_B's recovery and removal differed
by about 1 ps, within the tolerance.

## Shared pool and neighbour brackets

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

The before figures of the characterisation come from run full-6f2ef43a76-20261223, the main job
on a clean clone of commit 6f2ef43 with every deck phase after phase, measured from the CPU time of
its finished child processes when it wrote the Liberty. The old CI plan characterised the same
three cells with the same decks, so that share stands for both. The after figures of the tables,
the path setup searches and the main job come from run full-e0316739be-20261223, and those of
the CI plan from run ci-8dfb92205c-20261223. They include the wire stages and the paths, which
now run in the same pool while the cells are characterised. The arcs then set the end of the
run, because their refinement passes follow one another and their short decks wait behind the
long constraint decks.

With `sg13g2_dfrbpq_2` and the 136 paths that cross both flops, the main job started 8312
transients in 979.6 s, 7436.9 s of CPU and 94.9% of 8 workers busy (run full-f3e4c7fb1e-20261223).
