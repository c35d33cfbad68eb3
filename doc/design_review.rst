Design review findings
======================

This is the project's own table of the twelve findings of the design review, with the fix that
the plan took and the test or run that covers each one. So far we characterise only
``sg13g2_buf_4`` and ``sg13g2_buf_8`` at ``typ_1p20V_25C``, so a finding whose part is not built
says so and names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocker
     - On a wired path the path less its twin also holds the driver's slowing under the wire's
       load, so it is far larger than OpenSTA's net delay and every wired path would miss.
     - We compare the net delay from driver output to capture pin with OpenSTA's net delay, and
       we form the wire delay (path less twin) the same way on both sides.
     - Not built yet. Paths and OpenSTA timing stand as ``unbuilt:paths``.
   * - R2
     - blocker
     - With no earlier clock edge the operating point settles ``sg13g2_dfrbp_1`` at Q = !D, so
       the launch edge can give no transition and no measure is found.
     - Each sequential deck will begin with a priming clock edge while D holds the old value, and a
       point whose state before the launch is wrong fails.
     - The constraint decks of ``sg13g2_dfrbp_1`` (``decks/constraint.sp``) begin with the priming
       edge, or set the state with the clear pin, and print Q just before the edge under test on
       every verdict line. ``read_bisection`` in ``src/characterize/constraints.cpp`` fails a point
       whose state is wrong, which ``ReadBisection.WrongStateThrows`` in
       ``tests/unit/test_constraints.cpp`` tests. The delay arcs of the flops still wait on
       ``headtail:liberty:sg13g2_dfrbp_1/typ_1p20V_25C/present``,
       ``headtail:liberty:sg13g2_dfrbpq_2/typ_1p20V_25C/present`` and
       ``headtail:liberty:sg13g2_sdfbbp_1/typ_1p20V_25C/present``.
   * - R3
     - blocker
     - OpenSTA refers the check of ``sg13g2_dllrq_1`` to the opening edge while the ngspice
       search moves the closing edge, so the latch class would always miss.
     - We form the latch and clock-gate slack from OpenSTA's JSON as closing edge less setup
       margin less arrival, and refer the latch's D-to-Q push-out to the later of the D crossing
       and the opening.
     - Not built yet. It stands as ``unbuilt:setup-slack``,
       ``headtail:liberty:sg13g2_dllrq_1/typ_1p20V_25C/present`` and
       ``headtail:liberty:sg13g2_slgcp_1/typ_1p20V_25C/present``.
   * - R4
     - blocker
     - A failing bisection iteration leaves a failed measure, and ngspice prints ``Error`` and
       ``failed!`` while it exits 0, so the rule that a logged error fails the run would reject
       every bisection deck.
     - A logged ``Error`` or ``failed`` fails the run through ``check_log`` and ``parse_tagged``
       in ``src/spice/measure.cpp``, and such a deck is never cached. The characterisation decks
       measure only crossings that exist, so a clean run has no failed measure. Bisection decks
       will decide pass or fail from the output's final value and measure only on a pass.
     - The ``CheckLog`` and ``ParseTagged`` suites in ``tests/unit/test_measure.cpp``, and
       ``SpiceRunner.ErrorLineIsNeverCached``, ``SpiceRunner.FailedMeasureIsNeverCached`` and
       ``SpiceRunner.MissingPointFails`` in ``tests/unit/test_runner.cpp``. The constraint decks
       judge each trial from Q's levels and extreme in ``decks/bisection.inc`` and measure
       crossings only after that; ``SyntheticBisection`` runs that control text in ngspice and
       ``ReadBisection`` refuses a verdict that its own figures contradict.
   * - R5
     - major
     - With GATE falling on ``sg13g2_slgcp_1`` a met setup keeps GCLK low, so the rule that GCLK
       rises with CLK inverts pass and fail and the bisection runs to one end.
     - For a falling GATE the clock gate passes when GCLK stays below 10% of VDD through the high
       phase of CLK.
     - Not built yet. It stands as ``headtail:liberty:sg13g2_slgcp_1/typ_1p20V_25C/present``.
   * - R6
     - major
     - With the wire on Q_N a crossing measured in one direction is not found, which gives a
       missing figure instead of a wrong value, and the falling launch is off by only 1.6%.
     - Crossings are taken in either direction and their direction is recorded, so a wrong
       direction fails by value. The fault's path is 250 um, and it must fail clock-to-Q and
       arrival.
     - The buffer decks measure with ``cross=1`` in either direction and take each edge's
       direction from the output's levels, which ``PointFromMeasures.AgainstSenseThrows`` in
       ``tests/unit/test_point_measures.cpp`` tests. Paths and the fault are not built and stand
       as ``unbuilt:paths`` and ``unbuilt:fault-wire-on-qn``.
   * - R7
     - major
     - A cell that misses at an unseen point is left out of the Liberty, but the one Verilog
       netlist still instantiates it, so OpenSTA makes a black box and the whole timing run
       fails.
     - Paths whose cells are not all in the written Liberty are dropped before any view is
       written and listed under the cell's pending row.
     - The writer in ``src/liberty/writer.cpp`` leaves out a cell whose model misses, and the run
       lists it as ``headtail:liberty:CELL/CORNER/present`` with its error. There is no unit test
       of the writer yet. Dropping paths is not built and stands as ``unbuilt:paths``.
   * - R8
     - major
     - Holding Elmore to 5% only below the first length where it misses can never fail, and for
       ``metal5`` no length up to 1000 um misses, so the crossover has no bracket.
     - Elmore is held to the bound against OpenSTA's Elmore-based net delay at every net. Against
       ngspice it gives the crossover, or says that none is reached up to 1000 um and gives the
       worst error. The pi model and its D2M delay are held to the bound at every length.
     - Not built yet. It stands as ``unbuilt:wire-models``.
   * - R9
     - major
     - Seven cells at one corner need about 12,200 transients, and at a 1 ps step that takes
       about 90 minutes on 2 cores, far past the 60 minutes of CI.
     - ``decks/comb_sweep.sp`` sets the maximum step to a tenth of the ramp, at most 10 ps. The
       middle grid point of each arc is run again at a 1 ps step, and the run prints the largest
       change and fails a cell above 0.5 ps. Each run prints its transient count. The constraint
       decks use the same step rule, a 4 by 4 subset of the slew index and 10 halvings of a 1 ns
       bracket.
     - In run full-fa94b97a66-20261222 both drivers changed by at most 0.20 ps. In an earlier
       run without ``.options trtol=1 reltol=1e-4`` the slews moved by up to 0.88 ps and the
       check failed, which is why the deck sets them. The same run started 320 transients for
       the two drivers. ``SpiceRunner.RunsThenCaches`` tests the counts. Run
       constraints-full-5ef2526004-20261222 started 2405 transients for the constraint tables of
       ``sg13g2_dfrbp_1`` and took 796 s on 3 workers, about 1 s of CPU for each transient,
       because the 5 ps slews hold the step at 0.83 ps over a 5 ns transient. That is about
       20 minutes on 2 cores for this one cell, so the CI budget of 18 minutes for seven cells
       does not hold yet. The constraint decks have no 1 ps step check.
   * - R10
     - major
     - On ``sg13g2_buf_8`` with 1000 um of ``metal5`` the supply energy per transition less the
       twin exceeds C V^2 / 2 by about 2 fJ, because the short-circuit charge grows with the
       load, so a 2 fJ bound fails on physics.
     - The supply figure is held to 4 fJ for that measured reason. A second figure, the charge
       into the wire times V against C V^2, is held to 0.5 fJ.
     - Not built yet. It stands as ``unbuilt:wire-energy``. Both bounds are in
       ``spec/bounds.toml`` as ``supply_fj`` and ``wire_charge_fj``.
   * - R11
     - major
     - On ``sg13g2_dfrbp_1``, ``sg13g2_buf_4`` and 1000 um of ``metal5`` the stages at their
       bounds add up to 18.5 ps in arrival and about 7 ps in the setup table, so a 10 ps slack
       bound could fail while every other check passes.
     - The slack bound is derived as that sum, 25 ps per arc class at typical, and the report
       states it.
     - Not built yet. It stands as ``unbuilt:setup-slack``. The bound is in ``spec/bounds.toml``
       under ``setup_slack_ps``.
   * - R12
     - minor
     - A sweep deck that loops ``alterparam`` and ``reset`` keeps every transient, so 480
       transients reach about 11 GB and eight workers would need about 90 GB.
     - Each point of ``decks/comb_sweep.sp`` and ``decks/leakage.sp`` and each transient of
       ``decks/constraint.sp`` ends with ``destroy all``, and ``default_workers`` in ``src/spice/runner.cpp`` caps the worker
       count at one per 2 GB of memory.
     - No unit test yet. A run with the default ``--jobs`` uses the cap.

Cases from a second review
--------------------------

A second reading of the plan raised four more cases. Only the wire-model case was simulated,
with the ladder deck ``tests/cases/review/d2m_ramp.sp`` (1000 um of ``metal5`` in 50 sections,
no pin load, ngspice 45). The others concern parts that are not built, so each rule stands in the
reason of its pending row until the part is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - case
     - what goes wrong
     - status
     - pending row
   * - 1
     - The latch criterion compares a D-to-Q delay with a GATE_N-to-Q reference, so near the
       limit the 10% allowance is measured against the wrong arc and the setup time comes out
       short.
     - Not built. The reference will be D-to-Q from a run with D arriving after the opening.
     - ``unbuilt:review-latch-setup-reference``
   * - 2
     - D2M is the delay for a step, but the driver's edge is a ramp. The ladder gives 17.7 ps for
       a step, 21.2 ps for a 30 ps ramp and 22.8 ps for a 60 ps ramp, so the case holds and the
       miss is 5.1 ps against the 2 ps bound.
     - Not built. The pi model's delay will be taken for the driver's output slew.
     - ``unbuilt:review-d2m-ramp``
   * - 3
     - A verdict taken at the end of the window passes a clock gate whose GCLK pulses and returns
       low.
     - Not built. A falling GATE will be judged on the maximum of GCLK over the high phase.
     - ``unbuilt:review-clock-gate-glitch``
   * - 4
     - Removal and clock-gate hold searched with setup criteria ask for the wrong outcome.
     - Removal of ``sg13g2_dfrbp_1`` passes when Q stays within 10% of VDD of its reset level
       from the clock edge to the end of the transient (``decks/constraint.sp``). The clock gate
       is not built, and its hold will have a criterion in which the late edge has no effect.
     - ``unbuilt:review-removal-hold-criteria``
