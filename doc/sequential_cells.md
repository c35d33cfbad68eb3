# Sequential cells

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

## Side states

The inputs that are neither the clock nor a clear or preset pin are the free inputs (D, SCD and SCE
of the scan flop). A clock arc is run in every side state that its `when` allows: each free input
that changes the stored bit, with the others at every level where they let it. Each state is run at
the middle grid point and at the two slowest slews with the smallest load, and the state with the
largest sum of delays there is kept for the whole table. For `sg13g2_sdfbbp_1` the six clock states
of CLK to Q lie within 0.51 ps of each other at the middle point (312.68 to 313.19 ps, run
full-0542892af2-20261223). Taking the slowest state at every point of a clock arc's table is not
built yet (`unbuilt:side-state-at-every-point`, R41 of the design review).

A clear or preset arc takes every level of the clock and the free inputs the same way. Each state is
run at the first, middle and last slew by the first, middle and last load, and every state whose
delay or slew is the largest at one of those nine points is kept. Every point of the table (the
grid, the refinement, the unseen points and the step check) is then run in each kept state, and each
table takes its largest figure over them, because the state with the longest delay need not have the
longest slew. With the clock low the slave latch of `sg13g2_dfrbp_1` is closed, so Q_N rises more
slowly than with the clock high once the load passes a few femtofarads. In run
full-fdaac4b154-20261224 both RESET_B arcs of `sg13g2_dfrbp_1` run in three of their four states
(the clock low with D at either level, and the clock high with D low). At 7.1 ps and 5.7 fF, a point
of no grid, the table of Q_N gives 218.44 ps and 57.29 ps, where our own deck at a 1 ps step gives
219.22 and 57.53 ps with the clock low and 211.68 and 44.01 ps with it high
(`FlopClearStates.ClearArcsInTheSlowerClockState`). The run log's `sides` line gives, for each arc,
at how many of the 18 probe figures each state is the largest and which states every point runs in.

## Decks

Every sequential deck first stores a known value with a priming clock edge, because the operating
point settles `sg13g2_dfrbp_1` at Q = !D, and a point whose output is not at the expected level
before the edge under test fails by value. The constraint decks load every output the flop has
with the smallest load of the index, and judge Q.

| deck | what it measures |
|---|---|
| `decks/seq_clock_arcs.sp` | `rising_edge` arcs CLK to Q and CLK to Q_N. D changes 1 ns after the priming edge and the first launch follows 2 ns later, then D returns and a second launch moves the output back, so one transient gives both edges. |
| `decks/seq_clear_arcs.sp` | the `clear` and `preset` arcs from an asynchronous pin, from the stored bit that the pin moves away from (a 1 for RESET_B, a 0 for SET_B), in each side state that the arc keeps, the pin driven by the [input edge](input_edge.md) |
| `decks/seq_states.sp` | leakage of the states that the description lists (12 for `sg13g2_dfrbp_1`, 19 for `sg13g2_sdfbbp_1`, one of them with SET_B and RESET_B both low), each settled for 400 us because a flop's static current still falls for hundreds of microseconds after an edge, and pin capacitance at every slew of the first grid with the energy of edges that move no output, one state for each input |
| `decks/constraint.sp` | setup, hold, recovery, removal and minimum pulse width, described in [constraints](constraints.md) |

## Energy

Internal energy of a clock or clear arc is the whole cell's, less leakage and the load's C V^2
on a rising output, and it stands on both Q and Q_N as `signoff` expects.

The energy of an input edge that moves no output is taken with D and SCD of the scan flop selected
and the clock high, where the edge stops at the closed master latch. With the clock low the master
follows D, and D came to 20.98 fJ for both edges, outside the 1.35 factor of the range that `signoff`
measured, -0.65 to 11.72 fJ (a `signoff --only arcs,liberty,logic` run on the sample of run
trial-7782b97b8e+changes-20261223, built from the uncommitted tree and not kept).

## Against the kit's Verilog models

The unit test `FlopModels.ClearOfTheQOnlyFlopAgainstTheKitsVerilog` simulates the kit's Verilog
model of `sg13g2_dfrbpq_2` with Icarus Verilog, the module alone because Icarus cannot parse the
other modules' `specify` blocks. After a stored 1, Q stays low while RESET_B is low for every level
and edge of CLK and D, and the committed library's `ff` group of the cell says `clear : "!RESET_B"`.
`FlopModels.SetAndResetBothLowAgainstTheKitsVerilog` does the same for `sg13g2_sdfbbp_1` with
`tests/cases/verilog/sdfbbp_1_set_reset.v`. From a stored 1 and from a stored 0, SET_B and RESET_B
both low give Q = 1 and Q_N = 0, and releasing RESET_B first keeps the 1 while releasing SET_B
first brings back the 0. The description's `ff` group gives the same at every step, and the
committed library writes `clear_preset_var1 : H` and `clear_preset_var2 : L`. The leakage state
with both low checks the transistor netlist against the same two levels.
