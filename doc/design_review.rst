Design review findings
======================

This is the project's own table of the findings of the design review, with the fix that the plan
took and the test or run that covers each one. So far we characterise ``sg13g2_buf_4``,
``sg13g2_buf_8``, ``sg13g2_dfrbp_1``, ``sg13g2_dfrbpq_2`` and ``sg13g2_sdfbbp_1`` at
``typ_1p20V_25C``, so a finding whose part is not built says so and names its row in
``signoff/pending``.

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
     - ``ComparePaths.WireDelayFromTheTwinsOnBothSides`` forms the wire delay from the twins on
       both sides and shows it apart from the net delay. ``TimePaths.EveryCalculatorTimesEveryPath``
       times the twins under every calculator. ``PathDeck.WireDelayAgainstWireStage`` checks one CI
       path's wire delay from the path deck against the wire-stage deck of the same driver, family
       and length, fed with the Q slew of the path deck and with the capture pin as receiver, within
       1 ps.
   * - R2
     - blocker
     - With no earlier clock edge the operating point settles ``sg13g2_dfrbp_1`` at Q = !D, so
       the launch edge can give no transition and no measure is found.
     - Every sequential deck begins with a priming clock edge while D holds the old value, or sets
       the state with the clear pin, and a point whose output before the edge under test is not
       the old value fails by value.
     - The clock and clear arc decks (``decks/seq_clock_arcs.sp``, ``decks/seq_clear_arcs.sp``),
       the state deck (``decks/seq_states.sp``) and the constraint decks (``decks/constraint.sp``)
       of ``sg13g2_dfrbp_1``, and the path deck (``decks/path.sp``), whose state check
       ``PathDeck.WrongStateFails`` tests. ``SequentialDeck.MissingPrimingEdgeIsCaught`` applies the test patch
       ``tests/faults/no_priming_edge.patch`` to a copy of the decks and finds the output high
       before the first launch. ``ClockArcPoint.WrongStateFailsByValue``,
       ``ReadStates.LeakageAndPins`` and ``ReadBisection.WrongStateThrows`` test the checks by
       value. The same decks serve ``sg13g2_dfrbpq_2`` and ``sg13g2_sdfbbp_1``.
   * - R3
     - blocker
     - OpenSTA refers the check of ``sg13g2_dllrq_1`` to the opening edge while the ngspice
       search moves the closing edge, so the latch class would always miss.
     - We form the latch and clock-gate slack from OpenSTA's JSON as closing edge less setup
       margin less arrival, and refer the latch's D-to-Q push-out to the later of the D crossing
       and the opening.
     - Not built yet. It stands as ``unbuilt:setup-slack``,
       ``library:liberty:sg13g2_dllrq_1/typ_1p20V_25C/present`` and
       ``library:liberty:sg13g2_slgcp_1/typ_1p20V_25C/present``.
   * - R4
     - blocker
     - A failing bisection iteration leaves a failed measure, and ngspice prints ``Error`` and
       ``failed!`` while it exits 0, so the rule that a logged error fails the run would reject
       every bisection deck.
     - Each trial of ``decks/bisection.inc`` decides pass or fail from Q before the edge, Q at
       the end and Q's extreme over the criterion's window, and measures crossings only after
       that, so no measure fails by design. A logged ``Error`` or ``failed`` still fails the run,
       and a bracket whose ends do not pass and fail as they should echoes an ``Error``.
     - The ``CheckLog`` and ``ParseTagged`` suites in ``tests/unit/test_measure.cpp`` and the
       runner tests in ``tests/unit/test_runner.cpp``. The ``SyntheticBisection`` tests run the
       control text of ``decks/bisection.inc`` in ngspice on a synthetic verdict: the answer at
       each end of the bracket, a bracket that does not hold the answer and one that fails at both
       ends. ``ReadBisection`` refuses a verdict that its own printed figures contradict. The
       constraint decks of the CI plan ran with no ``Error`` or ``failed`` line (run full-5b19e02f87-20261222).
       The path setup decks (``decks/path_setup.sp``) use the same control text and reader.
       ``PathSetup.FailingTrialsPrintNoError`` runs the decks of one CI path, whose failing trials
       print no such line, and ``PathSetup.FailedMeasureStillFailsTheRun`` shows that a deck whose
       failing trials do measure a crossing fails its run.
   * - R5
     - major
     - With GATE falling on ``sg13g2_slgcp_1`` a met setup keeps GCLK low, so the rule that GCLK
       rises with CLK inverts pass and fail and the bisection runs to one end.
     - For a falling GATE the clock gate passes when GCLK stays below 10% of VDD through the high
       phase of CLK.
     - Not built yet. It stands as ``library:liberty:sg13g2_slgcp_1/typ_1p20V_25C/present``.
   * - R6
     - major
     - With the wire on Q_N a crossing measured in one direction is not found, which gives a
       missing figure instead of a wrong value, and the falling launch is off by only 1.6%.
     - Crossings are taken in either direction and their direction is recorded, so a wrong
       direction fails by value. The fault's path is 250 um, and it must fail clock-to-Q and
       arrival.
     - The buffer decks measure with ``cross=1`` in either direction and take each edge's
       direction from the output's levels, which ``PointFromMeasures.AgainstSenseThrows`` in
       ``tests/unit/test_point_measures.cpp`` tests. The path deck records the direction of every
       crossing (``PathDeck.WrongDirectionIsAValue``), and a crossing against the launch edge is a
       miss by value (``ComparePaths.WrongDirectionMissesByValue``). ``PathDeck.WireOnQnFault``
       runs the 250 um path with its driver input on Q_N and finds clock-to-Q and the arrival
       crossing against both launches with no figure missing, and the ``wire_on_qn`` fault entry
       of ``signoff/headtail.toml`` fails that path alone.
   * - R7
     - major
     - A cell that misses at an unseen point is left out of the Liberty, but the one Verilog
       netlist still instantiates it, so OpenSTA makes a black box and the whole timing run
       fails.
     - Paths whose cells are not all in the written Liberty are dropped before any view is
       written and listed under the cell's pending row.
     - The writer in ``src/liberty/writer.cpp`` leaves out a cell whose model misses, and the run
       lists it as ``library:liberty:CELL/CORNER/present`` with its error (``headtail:`` for a cell of
       the CI sample, whose configuration is ``signoff/headtail.toml``). There is no unit test
       of the writer yet. ``PathPlan.PathsThroughAMissingCellAreLeftOutAndListed`` drops the paths
       of a cell that the Liberty lacks before any view is written, and fails the run when that
       cell's row is not on the pending list. ``TimePaths.LibertyWithoutACellOfThePathsFails``
       shows that OpenSTA would otherwise time a black box.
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
     - Every deck sets the maximum step to a tenth of its fastest ramp, at most the plan's
       ``grid.step_limit_ps`` of 4 ps. The smallest load at every slew whose step sits at that
       limit (40 ps and up) and the middle grid point of each arc are run again at a 1 ps step,
       and the run prints the largest change and fails a cell above 0.5 ps. Constraint tables use
       a 4 by 4 subset of the slew index (5, 80, 160 and 320 ps), and each bisection halves a
       bracket of 0.5 ns 10 times. Each run prints its transient count.
     - In run ci-917f4c5776-20261223 the 1 ps step moved a delay or slew of ``sg13g2_buf_4`` by at most 0.29 ps, of ``sg13g2_buf_8`` by at most 0.26 ps and of ``sg13g2_dfrbp_1`` by at most 0.36 ps (RESET_B to Q, ``fall_transition`` at 320 ps and 0.5 fF). The limit of 4 ps took the CI plan on 2 workers from 1342.9 s and 3840 transients in run ci-de0cd87713-20261223, with a limit of 10 ps, to 1629.5 s and 3864 transients. In an earlier run without ``.options trtol=1 reltol=1e-4`` the slews of the drivers moved by up to 0.88 ps and the check failed, which is why the decks set them. The CI plan of run ci-0ad267a903-20261222 started 3778 transients, 983 for the arcs, states and leakage of the three cells and 2795 for the constraint tables of ``sg13g2_dfrbp_1``. It took 377 s on 8 workers, and the same plan took 1253 s pinned to 2 cores with 2 workers, so the 18 minutes that the plan gives the characterisation of seven cells is already spent on three. The cost is about 0.7 s of CPU for each transient of the flop, because a 5 ps slew holds the step at 0.83 ps over the whole transient. Every run also runs the fastest point of every constraint sweep at 1 ps and checks the bisection step limit against it. ``ConstraintStep.SlowestSetupAtTheBisectionStepLimitAgreesWithTheFineStep`` bisects ``setup_rising`` D rise at 320 ps on both pins at 4 ps and at 1 ps and holds the two within 0.5 ps, and both give 166.11 ps.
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
     - Built for the flop class, whose bound became 28 ps under R25. ``ComparePaths.SetupSlack*``
       and ``ComparePaths.MissingSetupSlackFails`` hold the slack as a gate, ``PathSetup.*`` and
       ``TimePaths.HandCheckOfOneSetupSlack`` check both sides of it, and the report states the
       bound with its derivation. The latch and clock-gate classes stand as ``unbuilt:setup-slack``.
   * - R12
     - minor
     - A sweep deck that loops ``alterparam`` and ``reset`` keeps every transient, so 480
       transients reach about 11 GB and eight workers would need about 90 GB.
     - Every transient of every deck ends with ``destroy all``, and ``default_workers`` in
       ``src/spice/runner.cpp`` caps the worker count at one per 2 GB of memory.
     - No unit test yet. A run with the default ``--jobs`` uses the cap.

Second round
------------

A second reading of the plan raised four more cases (R13 to R16), and the probes of the first
landing a fifth (R17). Each case was run as the shortest simulation that shows it, one cell at
``typ_1p20V_25C`` with the kit's plain netlists and ngspice 45, from the decks under
``tests/cases/review/``. The figures below are from one run of each deck as committed in 4e9fe9d
(``d2m_ramp.sp`` as committed in fa94b97), with ngspice 45 in a folder holding the kit's
``.spiceinit``. Every case held. Where the part is not built, the rule stands in the
reason of its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - id
     - what goes wrong, and what the probe showed
     - status
     - covered by
   * - R13
     - The latch criterion compared D-to-Q with a GATE_N-to-Q reference.
       ``dllrq_setup_reference.sp`` gives GATE_N-to-Q 222.5 ps and D-to-Q 203.3 ps for D rising
       with 40 ps edges, so the old limit lets D-to-Q slow by 18.8% on its sweep and the setup
       comes out 10 ps short (80 against 90 ps). With a 300 ps D edge every arrival after the
       opening fails the old limit and the search lands on the opening edge (1030 against
       155 ps). A slow D edge arriving just before the opening also fails both references, so a
       bracket that reaches past the opening is not safe.
     - Not built. The reference will be D-to-Q from a run with the same D slew.
     - ``unbuilt:review-latch-setup-reference``
   * - R14
     - D2M is the delay for a step, but the driver's edge is a ramp. ``d2m_ramp.sp`` (1000 um of
       ``metal5`` in 50 sections, no pin load) gives 17.7 ps for a step, 21.2 ps for a 30 ps ramp
       and 22.8 ps for a 60 ps ramp, a 5.1 ps miss against the 2 ps bound.
     - Not built. The pi model's delay will be taken for the driver's output slew.
     - ``unbuilt:review-d2m-ramp``
   * - R15
     - A verdict taken at the end of the window passes a clock gate whose GCLK pulses and returns
       low. ``slgcp_gate_fall_glitch.sp`` finds such runts only where GATE falls 91.1 to 91.8 ps
       before CLK's 50% crossing, at most 0.18 V high, so at typical the final-value verdict would
       shorten the setup by less than 1 ps.
     - Not built. A falling GATE will be judged on the maximum of GCLK over the high phase.
     - ``unbuilt:review-clock-gate-glitch``
   * - R16
     - Removal and clock-gate hold searched with setup criteria ask for the wrong outcome.
       ``dfrbp_removal_release.sp`` puts the last release at which Q still rises within 10% at
       128 ps before the clock edge, and the first at which Q stays at 0 at 102 ps before it, so
       the setup criterion would allow a release 26 ps too late.
     - Fixed for ``sg13g2_dfrbp_1``. Removal passes only when Q stays within 10% of VDD of its
       reset level from the clock edge to the end of the transient. The clock gate is not built.
     - The removal table of run full-5b19e02f87-20261222 (``decks/constraint.sp``) and
       ``unbuilt:review-removal-hold-criteria`` for the clock gate's hold.
   * - R17
     - No NLDM delay calculator of OpenSTA meets the stage bound at 1000 um of wire, so the
       Liberty needs CCS driver tables.
     - CCS driver tables are built for both drivers, and the wire stages are timed under every
       calculator. ``prima`` with those tables still missed the stage bound on 153 of 448 figures
       (run full-0b22e3f0d1-20261222), so the sign-off calculator moved to ``dmp_ceff_elmore``
       under R18.
     - ``SecondMethodCcs.VectorsPlayedBackAgainstTheNldmPoint``, ``CcsUse.PrimaSimulatesTheTablesOnBothEdges``,
       the ``ccs`` lines of every run, and the per-calculator tables of ``reports/wire_stages.md``.

Third round
-----------

The wire stages measured every calculator over the full plan, and the plan changed from that
measurement (R18 to R21). A second reading of the changed plan raised R22 to R26, of which R24
and R25 belong to the paths and the setup slack. R24 is built with the paths, and R25 with the setup
slack of the flop class. The figures below are
from run full-6b4f494546-20261222 unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - id
     - what goes wrong
     - status
     - covered by
   * - R18
     - ``prima`` on the written CCS tables missed 153 of 448 figures of the full plan, worst the
       driver slew of ``sg13g2_buf_8`` into 700 um of ``lowcap`` (run full-0b22e3f0d1-20261222).
     - Fixed. The sign-off calculator of ``spec/bounds.toml`` is ``dmp_ceff_elmore``. ``prima``
       and ``ccs_ceff`` stay in the report without a bound, and on the gated figures ``prima`` is
       still off by up to 54.6 ps there.
     - ``ReadBounds.StageBoundsAndSignOffCalculatorOfSpec`` and the per-calculator tables of
       ``reports/wire_stages.md``.
   * - R19
     - A gate on the split at the driver output fails stages whose delay and receiver slew are
       right. On ``sg13g2_buf_4`` into 1000 um of ``metal5`` (30 ps ramp, rising) the stage delay is
       within 0.07 ps while the driver slew is 7.85 ps short.
     - Fixed. Stage delay and receiver slew are gated, and driver delay, driver slew and net
       delay are reported without a bound.
     - ``CompareStages.SplitAtTheDriverOutputIsNotGated``, ``WireStage.FiguresOfAHandLine`` (stage
       delay from the ngspice crossings on both edges) and
       ``TimeStages.StageDelayFromArrivalsIsDriverDelayPlusNetDelay`` (from OpenSTA's arrivals on
       both edges).
   * - R20
     - The Elmore single pole rises more slowly than the far end of a distributed line, so the
       receiver slew is pessimistic on long nets. ``sg13g2_buf_8`` into 1000 um of ``lowcap`` is
       8.30 ps (18.9%) above ngspice.
     - Fixed. The report gives every trust length, and each stage that misses stands in
       ``signoff/pending`` as a ``stage:`` row written by the run and copied by
       ``headtail copy-rows``.
     - ``TrustLength.*``, ``StageVerdicts.*``, ``Listing.*`` and the ``stage:`` rows of
       ``signoff/pending``.
   * - R21
     - The SPEF fault on a 250 um net stays within 0.4 ps of ngspice and is not caught.
     - Fixed. The faulted net is ``sg13g2_buf_4`` on 1000 um of ``metal5``, whose trust length is
       1000 um. In run full-50fa8c8a33-20261223 the trust length of that driver and family is
       300 um, and the 1000 um stage holds beyond the first miss and is not listed.
     - The ``spef_kilohms`` ``[[fault]]`` entry of ``signoff/headtail.toml``, run by ``signoff run``
       in CI.
   * - R22
     - OpenSTA's net delay under ``dmp_ceff_elmore`` is well below our Elmore delay on 1000 um of
       ``lowcap``, so Elmore must be held against OpenSTA's own Elmore value.
     - Not built. It belongs to the reduced wire models.
     - ``unbuilt:wire-models``
   * - R23
     - A ``stage:`` row from the full plan that CI does not measure can neither be confirmed nor
       retired by CI.
     - Fixed. The CI plan runs the full plan's whole stage grid (56 transients), and a listed
       stage that the run did not measure fails the check.
     - ``ReadPlan.Stages`` (the CI grid equals the full grid) and ``Listing.RowNotMeasuredFails``.
   * - R24
     - With the launch state read at the driver input, the wire-on-QN patch fails the state check
       and leaves every figure missing instead of wrong.
     - Fixed. The flop's Q and the driver input are joined by a 0 V source (``vjoin``), the state
       is read at the flop's own Q and the timing at the driver input.
     - ``PathDeck.WireOnQnFault`` and ``PathDeck.WireOnQnPatchApplies``.
   * - R25
     - The terms of a 25 ps slack bound add to 25.5 ps, and with the whole driver stage and the
       capture-pin slew's effect on the setup table to 27.7 ps, so the slack could miss while every
       gated figure holds.
     - Fixed for the flop class. ``spec/bounds.toml`` gives 28 ps, which ``Bounds`` reads and the
       path check holds under ``dmp_ceff_elmore``. In run full-500c55393d-20261223 the worst slack
       error is +14.5 ps, on ``sg13g2_buf_4`` with 1000 um of ``metal5`` and a rising launch. There
       the setup of the path's own deck is 11.5 ps (7.7%) above the setup table at the same D slew,
       more than the 7.0 ps that the derivation gives the table, because D at the end of a long
       resistive wire is no ramp.
     - ``ReadBounds.SetupSlackOfTheFlopClass``, ``ComparePaths.SetupSlackJustPastAndJustInsideTheBound``,
       the path check of every run, and ``PathDeck.SetupSlackBoundFromTheLongestCiPath``, which
       recomputes the sum from the stage bound, the 1000 um ``metal5`` path's own ngspice figures and
       the written setup table and its slope over the capture-pin slew (27.15 ps on the rising
       launch, against the bound of 28 ps).
   * - R26
     - Listing every stage beyond the trust length would list a stage that holds, which the
       stale-row rule then fails.
     - Fixed. A stage is listed exactly when it misses, and the trust length stops below the
       first miss. In this run no stage holds beyond a first miss. Paths keep rows of their own
       (``path:``), each naming every figure that misses, so a new miss on a listed path fails too.
     - ``TrustLength.StopsAtTheFirstMissAndReportsLongerHoldingStages``, ``Listing.StaleRowFails``,
       ``Listing.RowsOutsideTheScopeAreLeftToTheirRun`` and
       ``ComparePaths.ListedRowNamesEveryMissingFigure``.
   * - R27
     - The pin capacitance was the charge over the whole swing (9.68 fF on A of ``sg13g2_buf_8``),
       more than the input has taken when the driving Q crosses 50%, so OpenSTA's clock-to-Q and
       Q slew of a flop driving the buffer were 7.3 and 4.9 ps slow.
     - Fixed. ``rise_capacitance`` and ``fall_capacitance`` are the charge between the pin's own
       slew-threshold crossings over that span (7.74 and 7.51 fF on A of ``sg13g2_buf_8``, run
       full-9369a21b00-20261223), and ``capacitance`` is the larger. In that run the launch stage
       holds on every path (+0.5 to +2.0 ps), and ``signoff`` passed its arcs check, whose own
       whole-swing figure is 1.25 to 1.28 times ours on the buffer inputs.
     - ``PinCapacitance.LinearCapacitorOnSweepDeck``, ``PinCapacitance.InverterRiseAboveFall``,
       ``PinCapacitance.EdgeOrderAndSign`` and the launch stage of every path run.
   * - R28
     - A flop output loaded by a buffer's nonlinear input is no ramp, so the table of a straight
       ramp put the driver stage of ``sg13g2_buf_8`` 5.9 ps fast.
     - Fixed for the buffers. The sweeps and the wire stages take a normalised edge from the Q of
       ``sg13g2_dfrbp_1`` into A of ``sg13g2_buf_4``, stretched to each slew, written as
       ``normalized_driver_waveform`` on the buffers' inputs and given to ``signoff`` as
       ``[models] waveform``. The flops' clock and data pins keep the ramp of the ideal clock, and
       their clear and preset pins take the edge as well, because ``signoff`` drives every pin
       with it. In run
       full-9369a21b00-20261223 the driver stage of ``sg13g2_buf_8`` is still up to 8.1 ps fast on
       the wired paths, where the new pin capacitance works the other way.
     - ``DriverShape.*``, ``WriterWaveform.*`` and ``tests/cases/review/driver_shape_probe.sp``.
   * - R29
     - A single step check at 40 ps and 8 fF missed up to 1.59 ps at the smallest load, where the
       10 ps step cap met a fast output.
     - Fixed. The step limit is 4 ps, and the step check runs at the smallest load and every slew
       whose step sits at the limit, beside the middle point. In run full-9369a21b00-20261223 the
       largest change at the 1 ps step is 0.36 ps (``sg13g2_dfrbp_1`` RESET_B to Q,
       ``fall_transition`` at 320 ps).
     - ``CappedStepPoints.*``, ``LargestStepChange.*`` and the step lines of every run.

Fifth and sixth rounds, and the probe after them
------------------------------------------------

The path issues measured the method on 34 paths (R30 to R33), a second reading of those changes
raised R34 to R38, and a second simulation of the twin of ``sg13g2_buf_8`` found R39. A finding
whose part is not built names the ``signoff/pending`` row that stands for it. Figures are from run
full-ca9c167a36-20261223 unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - id
     - what goes wrong
     - status
     - covered by
   * - R30
     - D at the end of a long resistive wire is no ramp, so the path's own setup time on 700 and
       1000 um stands up to 12.4 ps (8.9%) above the setup table at the same D slew (run
       full-500c55393d-20261223), more than the 7.0 ps that the slack derivation gives the table.
     - Fixed as the plan asks. The 28 ps bound is not changed, and the report gives the setup time
       of both sides beside the slack for every path and edge.
     - The setup time columns of ``reports/paths.md``, ``PathSetup.CiPathAgainstTheLibertyTable``
       and the slack gate of every path run (``ComparePaths.SetupSlackJustPastAndJustInsideTheBound``).
   * - R31
     - With the pin capacitance of A taken at a 40 ps edge, the rising receiver slew of
       ``sg13g2_buf_4`` into 500 and 700 um is 2.2 to 4.8 ps fast, because the slow edge at the end
       of a long wire draws more charge.
     - Fixed as the plan asks. The capacitance stays at one stated slew, its range over the slew
       index is printed, and the misses stand as ``stage:`` rows.
     - The ``capacitance`` lines of every run, ``PinCapacitance.*``, and the rows
       ``stage:sg13g2_buf_4/lowcap/500um``, ``stage:sg13g2_buf_4/metal5/500um`` and
       ``stage:sg13g2_buf_4/metal5/700um``.
   * - R32
     - A ``stage:`` row named only its worst figure, so a listed stage that began to miss on a
       second figure or edge still passed. ``stage:sg13g2_buf_8/lowcap/1000um`` misses its rising
       receiver slew as well as the falling one that its row named.
     - Fixed. A ``stage:`` row names every figure and edge that misses (``receiver_slew/rise``,
       ``stage_delay/fall`` and so on) and then the worst. A listed stage that misses on a figure
       its row does not name fails as an unlisted miss, and a named figure that holds fails as a
       stale row.
     - ``StageVerdicts.RowNamesEveryMissingFigureAndEdge``, ``Listing.GarbledOrRepeatedRowFails``,
       ``ComparePaths.ListedRowNamesEveryMissingFigure`` and the stage check of every run.
   * - R33
     - CI characterises every built cell, and a constraint table takes about 310 transients, so
       the four capture cells still to come would not fit the CI budget.
     - Built. CI characterises the fixed sample of ``plans/ci.toml`` (``sg13g2_buf_4`` and
       ``sg13g2_dfrbp_1``), which does not grow with the library, ``signoff/headtail.toml``
       judges it and ``signoff/library.toml`` the committed whole library, which the main job
       writes in the same run as the committed sample. Brackets around the neighbours' answers
       and a flat 4 ps step take a constraint table from 311 transients to 224 (run
       full-e0316739be-20261223), not to half. CI is held to a budget in CPU minutes, and
       ``.ci/run`` prints the CPU and wall time of each line of it.
     - ``ReadPlan.LibraryAndSample``, ``PointSearch.*``, ``ConstraintSearch.NewSearchAgreesWithTheOldTable``,
       the two ``signoff run`` steps of ``scripts/test.sh``, and the CPU lines of ``.ci/run``.
   * - R34
     - Judging every ``path:`` row in CI means timing all paths of the full plan, which would take
       CI past its limit once the other cells are built.
     - Fixed. CI times only the CI plan's paths. A ``path:`` row of a path outside the run's plan
       must name the run of the committed Liberty, and ``headtail same-run`` fails a committed
       Liberty, report or such row that names no run, a run with uncommitted changes, or another
       run than the others.
     - ``SameRun.*`` and the ``same-run`` step of ``scripts/test.sh``.
   * - R35
     - Only ``sg13g2_sdfbbp_1`` runs the SET_B and scan-mux branches of the flop code, so CI would
       not see a change that breaks them while the sample holds another flop.
     - Fixed another way. ``sg13g2_sdfbbp_1`` is built, and the sample stays ``sg13g2_buf_4`` and
       ``sg13g2_dfrbp_1``. The provenance check fails CI unless the committed whole library was
       written from the inputs of the commit under test, so a change that breaks the scan flop's
       code lands with the library that it writes, and ``signoff run signoff/library.toml``
       judges that library whole (R44). The unit tests also simulate one point of each kind of
       code that only ``sg13g2_sdfbbp_1`` runs (the scan mux's side states and constraint cases,
       the preset arcs, and the recovery and removal of SET_B) and compare it with the committed
       whole library, and a planted fault for each swaps the case.
     - ``Provenance.*``, the ``same-run`` step of ``scripts/test.sh``, ``ScanFlopOutsideSample.*``
       with the faults ``scan_side_sce_low``, ``scd_setup_sce_low``, ``preset_arc_other_output``
       and ``preset_recovery_on_reset`` of ``signoff/headtail.toml``, and
       ``signoff run signoff/library.toml``.
   * - R36
     - A cell that misses at one corner is left out of the library, and OpenSTA then fails the
       whole stage run, because ``sg13g2_buf_4`` is every stage's receiver.
     - Fixed. A stage whose driver or receiver is not in the written Liberty is not timed and
       stands under that cell's presence row, and the other stages are timed. A row of the left-out
       stage itself fails.
     - ``StageFlow.StageWhoseReceiverIsMissingIsListedUnderItsCell``, ``Listing.SelectionByCells``
       and ``Listing.RowOfAnItemLeftOutFails``.
   * - R37
     - One ``[models] waveform`` per configuration cannot serve corners that each measure their
       own input edge.
     - Not built. There is one corner, with one pair of files.
     - ``unbuilt:low-supply-corners``.
   * - R38
     - The kit's tables put the setup of ``sg13g2_sdfbbp_1`` about 11% above that of
       ``sg13g2_dfrbp_1``, which would take the slack derivation's sum to about 28.6 ps.
     - Fixed. Every run takes the sum again from its own tables, for each capture flop on its
       wired path with the latest arrival. In run full-50fa8c8a33-20261223 those paths are
       launched by ``sg13g2_sdfbbp_1``, whose CLK to Q is 299.7 ps, and the sum is 31.90 ps into
       ``sg13g2_dfrbp_1``, 32.00 ps into ``sg13g2_dfrbpq_2`` and 32.42 ps into ``sg13g2_sdfbbp_1``.
       The 28 ps figure is not raised, and the measured slack error stays inside it, at most
       17.15 ps into ``sg13g2_sdfbbp_1``.
     - ``SlackBound.*``, the ``slack bound of`` lines of every run and the table "Setup slack bound
       by capture flop" of ``reports/paths.md``.
   * - R39
     - One input edge does not serve both drivers. Into A of ``sg13g2_buf_8`` Q stalls between 80%
       and 93% of its swing, and the rising driver stage of every ``sg13g2_buf_8`` path runs about
       5 ps slower in ngspice than in OpenSTA.
     - Not built. Each driver's tables will be characterised with an edge measured with that
       driver as the load of the launch flops that its cell description names (R40).
     - ``unbuilt:driver-edge-per-driver`` and the ``driver_stage/rise`` of every
       ``path:sg13g2_dfrbp_1/sg13g2_buf_8/...`` row.

Seventh round
-------------

A clean-clone CI run of commit 5b9e236 (run ci-5b9e236eda-20261223) spent 13293 s of CPU on the
CI plan, so CI could not end within the hour on 2 cores. The plan changed to a fixed two-cell
sample with a provenance check by digest, a budget in CPU minutes, a constraint search on a smooth
margin, an input edge for each driver and the slowest side state at every point. A second reading
of the changed plan raised R40 to R45. A finding whose part is not built names the
``signoff/pending`` row that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - id
     - what goes wrong
     - status
     - covered by
   * - R40
     - Edges taken from the plan's launch flops differ between the plans. CI launches
       ``sg13g2_buf_4`` from ``sg13g2_dfrbp_1`` alone and the main job from three flops, whose Q
       edges into A differ (28.9 against 44.0 ps into ``sg13g2_buf_8`` from ``sg13g2_dfrbpq_2``
       and ``sg13g2_dfrbp_1``, run full-eec06e0b5c-20261223), so the sample that CI rebuilds would
       differ from the committed one on every run.
     - Not built. The launch flops of each driver's edges will be named once, in the driver's
       cell description, and both plans will measure from that list.
     - ``unbuilt:driver-edge-per-driver``
   * - R41
     - A full grid in every side state is too dear. The clear and preset arcs of
       ``sg13g2_sdfbbp_1`` have 16 states each, and the 40 states of the three flops come to
       about 6560 transients by the review's count, past the main job's 5 CPU hours.
     - Built for the clear and preset arcs, whose states run at the first, middle and last slew
       by the first, middle and last load, and the whole grid in each state with the largest
       delay or slew at one of them. A clock arc still takes one state, chosen at the middle
       point and the two slowest slews with the smallest load.
     - ``unbuilt:side-state-at-every-point`` for the clock arcs
   * - R42
     - The push-out margin log((d - dref) / (0.1 dref)) of the margin search takes a negative
       argument on a trial far on the passing side, where d equals dref within noise, and ngspice
       then prints an error that fails the deck.
     - Not built. A margin will be computed only where d - dref exceeds 0.01 dref, or the level
       distance 0.01 vband, and any other trial halves the bracket.
     - ``unbuilt:margin-search``
   * - R43
     - One reference per output edge and clock slew cannot serve the latch, whose D-to-Q
       reference needs the same D slew, because a delay moves far more than the 10% band across
       the slew index.
     - Not built. A reference will be shared only where every slew it names, the output edge and
       the deck's step cap are the same.
     - ``unbuilt:margin-search``
   * - R44
     - A provenance check by the commit in the run's name fails a clean clone after a rebase, a
       squash or a depth-1 clone, because that commit is gone while the inputs are the same.
     - Fixed. The main job writes into both library headers a digest of its inputs, the git tree
       ids of ``src/``, ``decks/``, ``sta/``, ``cells/``, ``wires/``, ``plans/`` and ``spec/`` and
       the blob id of ``CMakeLists.txt``. ``headtail same-run`` computes the same for HEAD and
       fails when they differ, naming the folders that changed. A run with uncommitted changes to
       its inputs writes no digest, and a header without one fails, as does a digest that cannot
       be computed.
     - ``Provenance.*`` on git repositories made in the test (a change to ``decks/`` named, a
       change under ``reports/`` or ``doc/`` passing, an amended commit and a depth-1 clone
       passing, a header without a digest failing) and the ``same-run`` step of
       ``scripts/test.sh``.
   * - R45
     - A second corner in the CI sample would add about 30 CPU minutes by the review's estimate
       and take a 2-core run past the hour.
     - Fixed. The CI sample is characterised at the typical corner alone, and new corners will
       join ``signoff/library.toml``.
     - The one ``[[corner]]`` of ``plans/ci.toml``, ``typ_1p20V_25C``.
   * - R46
     - Recovery and removal came only after a priming clock pulse, so SET_B removal of
       ``sg13g2_sdfbbp_1`` behind a clock held low ran 7 ps past its table.
     - Fixed. Both histories are bisected, the larger kept.
     - ``ScanFlopOutsideSample.RemovalWithTheClockHeldLow``
   * - R47
     - The RESET_B arcs of ``sg13g2_dfrbp_1`` took the clock-high state for the whole table, so
       with the clock low the slew to Q_N ran 13.6 ps past it at 7.1 ps and 5.7 fF.
     - Fixed. Each table takes its largest figure over the kept states.
     - ``FlopClearStates.ClearArcsInTheSlowerClockState``
   * - R48
     - The path timing decks ran at the 4 ps step limit, which read a falling capture-pin slew of
       ``sg13g2_buf_8`` into 700 um of ``lowcap`` 0.2 ps slow and left four misses unlisted.
     - Fixed. A 1 ps step, checked at 0.5 ps in every run.
     - ``PathCaptureSlew.SlewAtOneStepAgainstTheListedRow``
