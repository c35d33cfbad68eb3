# Wire stages

A wire stage is a driver, a wire and the A pin of `sg13g2_buf_4` as receiver, with the
[input edge](input_edge.md) of the combinational sweeps at the driver's input. The `[stages]`
table of a plan names the drivers, lengths, input slews and segment count, and every driver runs
into every wire family at every length and slew. Each wire is a ladder of 50 equal pi segments
with the R and C per micrometre of its family, and the same ladder is written to the SPEF
(`src/wire/spef.cpp`) and to the ngspice deck (`decks/wire_stage.sp`, one deck for each driver,
family and slew, holding every length).

## Timing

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

## Trust length and stage rows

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
cell's row. The other stages are timed as usual.

## Trust lengths of the full plan

The full plan gave these trust lengths (run full-ca9c167a36-20261223), and runs
full-50fa8c8a33-20261223, full-15bee68392-20261224, full-529c932f34-20261224,
full-fdaac4b154-20261224 and full-21557c7fa9-20261224, the last of them the committed report, give
the same.

| driver | family | trust length | first miss | holding beyond it |
|---|---|---|---|---|
| `sg13g2_buf_4` | `lowcap` | 300 um | 500 um | 700 um |
| `sg13g2_buf_4` | `metal5` | 300 um | 500 um | 1000 um |
| `sg13g2_buf_8` | `lowcap` | 500 um | 700 um | - |
| `sg13g2_buf_8` | `metal5` | 700 um | 1000 um | - |

Every one of the seven listed stages misses on its receiver slew, and no stage delay misses. The
row of `sg13g2_buf_8` on 1000 um of `lowcap` names both edges. Its rising receiver slew is 3.51 ps
(7.4%) pessimistic with the 30 ps input edge, against 2.38 ps allowed (run
full-ca9c167a36-20261223). Before rows named every miss, that row named only the falling edge. On
the falling edge OpenSTA is pessimistic (by 2.7 to 5.9 ps, on `lowcap` from 700 um and on `metal5`
at 1000 um with `sg13g2_buf_8`), because the single Elmore pole rises more slowly than the far end
of a distributed line. On the rising edge of `sg13g2_buf_4` at 500 and 700 um it is optimistic by
2.2 to 4.8 ps, since the receiver's pin capacitance is now taken between the slew thresholds at a
40 ps edge, which is less than the pin takes under the slow edge at the end of a long wire. Both
ranges are those of the rows of run full-50fa8c8a33-20261223. With the whole-swing capacitance of
run full-6b4f494546-20261222 the trust lengths of `sg13g2_buf_4` were 500 um on `lowcap` and
1000 um on `metal5`. `build/report/PLAN/wire_stages.md` gives the worst error of each figure for
each calculator, family and length, picked by its share of the stage bound, and
`wire_stages.csv` every figure. `reports/wire_stages.md` is the main job's copy.

The CI plan runs the same grid as the full plan (both drivers, both families, seven lengths,
30 and 120 ps ramps, both edges, 56 transients), so CI judges every listed row and gives the same
trust lengths.

## `dmp_ceff_two_pole` and `read_spef -reduce`

Note that `read_spef -reduce` does not serve `dmp_ceff_two_pole` in OpenSTA 3.1.0. It reduces to a
pi Elmore model even with that calculator selected, and on that model `dmp_ceff_two_pole` reports
no net delay and passes the driver slew through (`TimeStages.ReduceFlagLeavesTwoPoleWithoutNetDelay`).
With the detailed SPEF it makes its own two-pole reduction. For `sg13g2_buf_8` on 1000 um of
`metal5` with a 30 ps input edge its rising net delay is 23.9 ps against 25.7 ps in ngspice (run
full-ca9c167a36-20261223).

## Planted fault

`tests/faults/spef_kilohms.patch` prints the resistances of one net, `sg13g2_buf_4` on 1000 um of
`metal5` with the 30 ps ramp, in kilohms under the ohm header. Its `[[fault]]` entry in
`signoff/headtail.toml` runs the CI plan's stage check on a faulted copy, which must fail on that
stage alone.
