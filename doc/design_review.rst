Design review
=============

The plan of wearsheet has had several reviews, and this page is the project's
own record of them. For each case you find what failed, the fix that the design
took, the test or run that covers it, and whether the part is built yet. A
part that is not built yet stands on the pending list under the key given here,
and its row leaves the list only when the part is built and its test passes.
When you build one of these parts, start from its row, because the rule written
there is what its test must show.

The first review and its numbers are described in *Design review of the
architecture*, and the design that it changed in *wearsheet architecture*. The
second review is issue 4 of the project. Its cases were found by reading the
plan, and the probes in `Probes of the second review`_ are the shortest
simulations that show them.


First review
------------

The failing cases below are stated in the project's terms. Their numbers come
from the review's own runs, which were not repeated for this page. A row that is
built names the code that holds the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 6 27 27 20 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - R1
     - high
     - A bisection that starts from the 500 ps bracket is 0.49 ps wide after 10
       halvings. A rule that failed every entry not narrowed to 0.25 ps would
       have failed every setup and hold entry and left every cell out of the
       library.
     - The bisection runs in the deck's control loop, as the macro in
       ``decks/bisection.sp.j2`` that ``decks/constraint.sp.j2`` calls for
       each table row. It stops when the bracket is 0.5 ps wide or less, after
       at most 12 halvings. A bracket that does not straddle the boundary is
       widened at most four times, each time doubling on the side that missed.
       Every later point of a row starts from its neighbour's entry plus and
       minus 16 ps. The entry is the passing end of the bracket.
     - ``tests/test_bisection.py`` renders the same macro around a stub trial
       whose boundary is known and runs it in ngspice. It checks entries
       within 0.5 ps above the boundary, the short neighbour bracket (8
       trials), widening on either side, a boundary beyond four widenings, and
       brackets of 2048 ps and 2049 ps on either side of the twelfth halving.
     - Built.
   * - R2
     - high
     - At the failing end of a setup bracket the output never crosses, so the
       clock-to-output measure fails. ngspice prints an error line for it and
       still exits 0. A runner that took every error line as a failed job
       would have stopped the run at the first bisection.
     - In the constraint deck, pass and fail come from a ``find`` of the
       output at a late time, which always succeeds, and from the largest
       excursion of each standing output. The clock-to-output delay is
       measured only in a trial that stored the new value.
       ``wearsheet/runner.py`` reads the log as well as the exit status. A
       failed measure that the job declares may fail is an outcome, and any
       other failed measure or error line fails the try.
     - ``tests/test_runner.py`` on captured ngspice logs in
       ``tests/cases/runner/``. A declared failed measure is read as an
       outcome, and an undeclared one, a missing value and a garbled number
       each fail.
     - Built. The clock gate's disabling edge holds its output as a standing
       output (case 2 of the second review). Where a log shows both an error
       line and an undeclared failed measure, the runner names both, because
       ngspice's error line can come first and not name the measure.
   * - R3
     - high
     - The CI budget counted one data edge, no bracket checks and no reference
       run, at 0.3 s a transient. Recounted, CI needed 140 to 210
       core-minutes, which is 70 to 105 minutes on 2 cores.
     - CI runs one fixed sample, DFFHQNx1 at tt, through every step. The costs
       are restated from measured transients (0.45 s a constraint transient,
       0.5 s a delay transient), and the budget is 71 core-minutes.
     - The CI time on 2 cores (``taskset -c 0,1``) is written in the run's
       report under ``reports/``, and the report names the run.
     - Built as the CI flow, which names DFFHQNx1 at tt alone. The same
       fresh work took from 12.1 core-minutes (run ci-bb2327a) to 19.1
       (run ci-76c8eea) on this shared machine, so the fresh budget is now a count of transients, at
       most 6 a setup or hold entry on the mean over the four tables, held by
       ``wearsheet check budget`` in every CI run. Run ci-c579897 counted 5.41
       an entry after the change of finding T1, took 5.7 core-minutes for its
       fresh tables and 4.6 minutes from the start of ``.ci/run`` to its
       report on 2 cores. Run ci-ce2d17c added the two aged corners, measured
       directly, and the stress library with its three planted faults. It took
       26.1 minutes from the start of ``.ci/run`` to its report on 2 cores,
       with 9.6 core-minutes for the fresh tables and 10.8 and 10.4 for the
       aged ones. The aged samples and the regression are built since, and
       row U5 gives the trials of an aged sample's entry.
   * - R4
     - high
     - With duty 0.5 on both transistor types, a swapped chi gives every PMOS
       ``-S/2`` and every NMOS ``+S``. CLK to QN alternates pull-up and
       pull-down stages, so the two changes mostly cancel (under 5% at ``S``
       of 50 to 100 mV) and the fault is not reliably caught.
     - The stress card uses the ``nbti_half`` workload (PMOS duty 0.5, NMOS
       duty 0) and sets ``S`` near 100 mV. Each planted fault names the item
       that it must fail.
     - A direct run of each faulted shift vector over its whole named table in
       the CI report, showing that at every point it differs from the
       fault-free stress library by more than the bound, and signoff's
       ``faults`` check.
     - Built. ``cards/stress.toml`` holds the ``nbti_half`` workload and an
       ``S`` of 99.95 mV, worked out by hand in
       ``tests/cases/stress_shifts.toml``. The three patches under
       ``tests/faults/`` are ``[[fault]]`` entries of
       ``signoff/wearsheet.toml``, each narrowed to one CLK to QN item at
       ``tt_stress``. ``make stress-lib`` predicts the stress library from
       the product path's shifts with no simulation. ``wearsheet
       stress-faults`` runs each fault's shifts directly, and ``wearsheet
       check faults`` requires each run to differ from the fault-free stress
       library by more than the bound, 5% or 2 ps, at every point of the
       named table, without reading signoff's report.
       ``tests/test_faults_check.py`` holds the check at and just past the
       bound and finds the least ratio over a table. In run ci-08d1201 the least
       ratios over the CLK to QN rise table are 2.038 for ``chi_swapped``,
       2.714 for ``pmos_sign`` and 1.318 for ``no_relaxation``, each at slew
       320 ps and load 0.72 fF, and signoff's ``faults`` check caught all
       three. ``tests/test_ageing.py`` applies each patch to a copy and
       checks that the model then gives the fault's hand-worked shifts.
   * - R5
     - high
     - A degree-2 polynomial ridge on 26 raw inputs (378 features), trained on
       about 17 independent directions, missed held-out trap vectors by 15%
       (true +22.9%, predicted +4.2%), and still by 7.5% with 100 trap
       vectors. Leave-one-out validation let the rows of one sample validate
       each other.
     - ``wearsheet/fit.py`` trains on designed vectors, one transistor at a
       time at the reach ``R`` and ``R/2`` and then uniform vectors between 0
       and ``R``, beside the model samples. Every delay and slew fit needs at
       least three training vectors that move each transistor, and every
       setup and hold fit two. The features are the loss of gate drive ``u``
       of each transistor, its products with both index values and their
       logarithms, and ``u`` squared, scaled by ``StandardScaler``. Alpha is
       chosen by ``GroupKFold`` over samples, and each report carries a
       learning curve.
     - ``wearsheet check holdout`` in every CI run, which takes the worst
       error over the held-out trap and reaction-diffusion samples at grid
       points the fit never saw, and over every entry of
       ``tt_traps_worst_1e8`` measured directly. ``tests/test_fit.py`` works
       ``u`` and the features out by hand, recovers exact linear targets on
       vectors it did not train on, and refuses a held-out sample, a sample
       with failed entries, the direct reference vector and a fit with too
       few vectors moving a transistor. ``tests/test_holdout_check.py`` holds
       the gate at and just past each bound.
     - Built for delays, slews and setup. In run ci-5bc33fd the worst held-out
       error is -1.164 ps for delays, -0.271 ps for slews and -1.019 ps for
       setup, and the worst over the direct grid of ``tt_traps_worst_1e8`` is
       +4.715 ps, on ``cell_fall`` at (6,6), within its 5%, and -1.380 ps for
       setup. Hold misses the direct grid (row U2) and is left out of every
       predicted library, pending row
       ``spec:aged_arc:DFFHQNx1_ASAP7_75t_R/hold_rising``.
   * - R6
     - high
     - Trap samples drawn at 0.63 V or 0.77 V in CI have no fresh table at
       their supply. Two thirds of them could form no target, and the
       held-out gate could not run.
     - CI draws every aged sample at 0.70 V. A release builds fresh tables at
       all three supplies before any aged sample.
     - A check in the sampler that refuses an aged sample with no fresh table
       at its supply, tested with a missing one. ``tests/test_samples.py``
       refuses a missing fresh table, naming its supply, and tables at
       another supply in both orders, of an aged corner, of another cell or
       with failed entries.
     - Built. ``wearsheet/samples.py`` reads the fresh tables of the samples'
       supply before it draws them, and CI draws all 138 samples of DFFHQNx1
       at 0.70 V. Samples at 0.63 V and 0.77 V are not built yet, pending
       rows ``spec:corner:tt_0p63``, ``spec:corner:tt_0p77`` and
       ``spec:lib:aged``.
   * - R7
     - high
     - ICGx1's trap-based and stress libraries would have been judged in CI by
       a fit trained only on reaction-diffusion vectors, which span 3 of its
       26 directions.
     - ICGx1 leaves the CI sample and is characterised in a release with its
       own trap and design samples. CI tests its Liberty writer on a
       committed table set.
     - The release report of ICGx1 and the writer test in CI.
     - Fresh part built. ICGx1 is characterised in its own release run,
       release-ICGx1_ASAP7_75t_R-1b74c4f, which ended in SIGNOFF PASS. CI
       rebuilds its Liberty at tt from the committed table set of that run
       with the product's writer, ``tests/test_clock_gate_writer.py`` has
       OpenSTA and Yosys read it with no warning, and a ``[[rebuilt]]`` entry
       holds it to ``models/ICGx1_ASAP7_75t_R/asap7_seq_R_tt.lib``. Its trap
       and design samples are not built yet, pending row
       ``spec:lib:aged_cells``.
   * - R8
     - medium
     - The reference design has a latch path, but CI builds no latch, so the
       timed-path and SDF checks could not run on it.
     - A path is timed only where every cell on it is built. CI times the
       flip-flop path and a release times all three.
     - ``wearsheet check paths`` in CI on the flip-flop path.
     - Not met. Two heavily loaded paths miss 10% on the safe side with the
       written libraries, and the check of the reference design's three
       paths is not built. Pending row ``spec:gate:timed_paths`` names
       both paths.
   * - R9
     - medium
     - The kit's netlist carries extracted R and C, but signoff's
       ``reference`` check holds every ASAP7 netlist to the plain bound of
       25%. A kit median of 15% would have passed, against the
       specification's 10% for extracted netlists.
     - A locked ``[[goal]]`` of 10% on ``kit_median_error_tt_plain_pct`` in
       ``signoff/wearsheet.limits.toml``, which the CI configuration
       ``signoff/wearsheet.toml`` includes. The release limits add the same
       goal at ss and ff.
     - signoff's ``goals`` check, in every run of the CI configuration.
     - Built.
   * - R10
     - medium
     - The release was sized at several hours. Recounted with the cost of each
       sample, it needs 12 to 17 hours on 8 cores.
     - A release runs one cell at a time (``make release CELL=...``), each
       within a working session, and its report gathers the cell runs.
     - Release reports, each naming its run.
     - Built in part. ``make release CELL=...`` runs one cell at tt, ss and
       ff and writes ``reports/release-CELL-COMMIT.md``. The report that
       gathers the cell runs is not built yet, pending row
       ``spec:release:one_cell_runs``.

The tests named above run in every CI run, as part of ``make test``.


Second review
-------------

Each case was found by reading the plan. Where the part exists in the kit, the
shortest simulation that shows the case was run at tt, 0.70 V and 25 C, and its
numbers are in `Probes of the second review`_. Each row records the rule that
the part must follow, and its status says how far the part is built.

.. list-table::
   :header-rows: 1
   :widths: 18 40 27 15

   * - Case
     - What was run and seen
     - Rule for the build
     - Status
   * - 1\. Aged setup and hold are trained at one slew pair, so their slew
       dependence is arbitrary.
     - Every constraint row of the aged training is at index pair (3,3),
       40 ps on both axes. There a transistor's ``u`` and its products with
       the index logarithms and their squares are proportional, so after
       ``StandardScaler`` they are one column and ridge gives them equal
       weights. A numpy and scikit-learn script without ngspice shows it. The
       156 features of 26 transistors reduce to 52 distinct columns. With a
       target that is the same at every slew pair, the predicted change is
       scaled by 0.451 at (0,0) and 1.804 at (6,6), whatever the vector,
       while the held-out pairs (2,4) and (4,2) see 1.014. A target of 6 ps
       on every row is fitted by the intercept alone and shows nothing.
     - Uniform design samples also measure every constraint at (0,3), (6,3),
       (3,0) and (3,6), and the held-out pairs gain (1,1) and (5,5). With the
       four extra pairs the same script predicts every pair within 0.3%.
     - Built. The 12 heavy uniform samples measure every constraint at the 3
       by 3 grid of pairs of index 0, 3 and 6, which holds the rule's four
       pairs, and the held-out pairs include (1,1) and (5,5), as
       ``tests/test_samples.py`` checks. The rule's claim of 0.3% was the
       script's, on a made-up target, and with these samples alone the direct
       runs did not meet the bounds. The model vectors that train measure the
       rule's four pairs and (3,3) as well, and setup then meets its bounds
       while hold does not (row U2).
   * - 2\. The setup criterion lets a disabled clock gate emit a runt pulse,
       and does not fit latches.
     - ICGx1 was enabled with CLK low, then ENA fell near the rising CLK edge.
       Where ENA falls 34.5792 ps before CLK, GCLK rises to 0.379 V (54% of
       the supply) and is back at 0 V at the late time, so a final-level test
       alone accepts a runt pulse. Runts of 26%, 17% and 12% follow at
       0.0001 ps steps. The constraint deck, written for flip-flops, also
       asks every setup trial for a clock-to-output delay, which a disabled
       gate never gives. In DHLx1, Q
       followed a D edge 500 ps before the closing CLK edge with a D-to-Q
       delay of 35.8 ps (rise) and 38.9 ps (fall), and no Q edge followed the
       closing edge, so the push-out reference does not exist.
     - The 10% standing-output limit applies to setup as well as hold. No
       delay is needed where the new value causes no output edge. Latches
       judge the push-out on the D-to-Q delay.
     - Latch half built. ``decks/constraint.sp.j2`` judges a latch trial on
       the D-to-Q delay of the edge to be stored, against a reference trial
       at every entry with the data edge 500 ps before the closing edge, and
       fails a hold trial whose Q moves by more than 10% of the swing once D
       moves back. ``tests/flow/test_latch_second.py`` holds one DHLx1 setup
       and one hold entry to a 0.1 ps sweep with a deck of its own, and
       shows that a sequence with the opening and closing edges swapped
       misses the table. Clock-gate half built. A clock gate's trial whose
       edge stores a 0 measures no delay and passes when GCLK ends low and
       stays within 10% of the swing of its low rail from the start of the
       trial, and its reference trial passes by the same rule. The gate needs
       no storing clock pulse before a trial, since its latch is open while
       CLK is low. ``tests/test_clock_gate_rule.py`` runs the product's deck
       on a stub cell whose GCLK pulse has a set height: 54% and 11% of the
       swing fail, 9% passes, and a trial with no GCLK value fails the job.
       ``tests/flow/test_clock_gate_second.py`` holds one ENA setup and one
       hold entry of each data edge to a 0.1 ps sweep with decks of its own.
       Release run release-ICGx1_ASAP7_75t_R-1b74c4f ended in SIGNOFF PASS.
   * - 3\. One-cell release runs never time the clock-gate and latch paths.
     - Nothing was simulated, because the release is not built. A path is
       timed only where every cell on it is in the written library. The
       clock-gate path needs ICGx1 and a flip-flop, and the latch path needs
       DHLx1 and DLLx1, so a run that builds one cell can time neither.
     - After the cell runs, their tables are joined into one library for each
       corner, the path gate runs on it, and the release fails if any of the
       three paths is not timed.
     - Not built yet, rule recorded, pending row
       ``spec:review2:joined_release_paths``.


Review of the changes after the first build
-------------------------------------------

The changes after the first build had a review of their own, described in
*Design review of the architecture*, section *Review of the changes made after
the first build*. Its findings T1, T3, T4 and T5 are built. Its finding T2
belongs to the aged samples, which are built since with the 3 by 3 pairs in
half of the uniform samples, and its rule stands in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 6 27 27 20 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - T1
     - high
     - With the first entry of every row from the -200 to +300 ps bracket (12
       transients) and the second from plus and minus 16 ps (8), a row could
       not go below about 6.6 transients an entry, however good the later
       starts were. Brackets of 4 ps or 32 ps end exactly on 0.5 ps, where
       rounding costs one more halving in about a quarter of the entries.
     - ``decks/bisection.sp.j2`` searches one table in one deck, a clock slew
       after the other. Only the first two entries of the first clock slew
       start from the wide bracket and from the neighbour. Every later entry
       starts from a prediction plus and minus 1.9 ps, which ends at 0.475 ps
       after three halvings. Along the first clock slew the prediction is the
       line through the two entries before. At a later clock slew it is the
       entry of the clock slew before plus the change that the entry before it
       showed between the two clock slews, which the replay below preferred
       to the line. A job also solves the operating point of its first trial
       once and hands it to every trial as ``.nodeset``.
     - ``tests/test_bisection.py`` runs the macro on a stub with known
       boundaries: a straight boundary takes 5 trials at every entry after the
       second, a kink widens at the kink and the entry after it and still ends
       within 0.5 ps, a seeded clock slew takes 5 trials an entry, and a jump
       between clock slews widens. ``doc/replay_bisection.py`` replays the
       rules on the committed tables of ``models/asap7_seq_R_tt.lib``, 196
       entries, and counts 8.71 trials an entry for the former search, 5.76
       for the line through the two entries before, and 5.38 for the built
       prediction. ``wearsheet check budget`` holds every CI run to 6
       transients an entry, and ``wearsheet check sample`` holds every entry
       within 0.5 ps of the committed sample. An aged entry starts from its
       fresh entry plus the change from fresh that the same prediction gives
       from the aged entries already found. Started from the fresh entry
       alone, with changes of up to 27 ps from fresh, the aged tables took
       6.4 to 6.6 transients an entry (run dev1, a run of the flow in the
       working tree). With the predicted change run ci-ce2d17c counted 5.18
       and 5.19, and ``tests/test_bisection.py`` checks a stub whose entries
       lie 12 to 16 ps from their starts.
     - Built. The report of each CI run under ``reports/`` gives its count,
       its greatest trials for one entry and its greatest move against the
       committed sample.
   * - T4
     - high
     - signoff simulates ``build/netlist/tt_stress/CELL.sp``. A stress build
       that wrote its product-path netlist there would move the netlist and
       the table together under a faulted model, so no fault would be
       caught. At ``S`` near 100 mV the stress corner is also 20 to 30%
       slower than the kit, beyond the plain bound.
     - ``wearsheet stress-netlist`` writes signoff's netlist from the shifts
       worked out by hand in ``tests/cases/stress_shifts.toml``.
       ``make stress-lib`` takes the product path (stress card, ``nbti_half``,
       model) and writes its netlist under ``build/stress/``, never on
       signoff's path. ``tt_stress`` carries ``unlike_kit``.
     - ``tests/flow/test_stress_fault.py`` applies the chi-swap patch to a
       copy, runs ``make stress-lib`` there, and checks that
       ``build/netlist/tt_stress/`` stays byte-identical while the CLK to QN
       table at (20 ps, 2.88 fF) moves by more than signoff's bound. signoff's
       ``faults`` check catches each of the three planted faults.
     - Built.
   * - T3
     - high
     - A release run at tt alone cannot meet the locked release goals, which
       bound the kit median at ss and ff, and a median cannot stand on the
       pending list.
     - ``make release CELL=...`` characterises the cell at tt, ss and ff and
       runs ``signoff/release.toml``, which lists all three corners and
       includes the locked ``signoff/release.limits.toml``.
     - The release runs release-DFFHQNx1_ASAP7_75t_R-1fa3ba9,
       release-DFFHQNx3_ASAP7_75t_R-1fa3ba9,
       release-DHLx1_ASAP7_75t_R-1fa3ba9 and
       release-DLLx1_ASAP7_75t_R-1fa3ba9 each ended in SIGNOFF PASS with
       ``goals`` 3 of 3, and each report under ``reports/`` gives the medians
       at tt, ss and ff. A probe ran the release configuration with its tt
       corner alone on the DHLx1 library of its release run. Its ``goals``
       check failed, naming the missing ss and ff figures, and the verdict
       was SIGNOFF FAIL. The probe's configuration was written under
       ``build/`` and is not kept.
     - Built.
   * - T5
     - high
     - SDFHx1's SE setup measured with D high and SI low alone is up to 50 ps
       optimistic for the opposite pair. The kit's own tables at tt give
       17.9 ps against -32.6 ps at SE slew 5 ps and CLK slew 320 ps.
     - Each constraint is measured at every level of the cell's other data
       pins that changes what is stored, each level a condition with its
       ``when`` and jobs of its own. ``wearsheet/write/liberty.py`` writes
       each condition with its ``when`` and one group without a ``when``
       whose every entry is the greater of the conditions' entries. SE of
       SDFHx1 has the conditions ``D & !SI`` and ``!D & SI``, D the two
       levels of SI with SE low, and SI the two levels of D with SE high.
     - ``tests/test_liberty.py`` picks the worse of two conditions with
       unequal values in both orders and refuses conditions whose tables
       differ in shape or index, and ``tests/test_clock_gate_writer.py``
       checks every group without a ``when`` of the committed SDFHx1 table
       set against the greater of its conditions. In release run
       release-SDFHx1_ASAP7_75t_R-0503c1b the SE setup with SE falling differs
       by up to 70.2 ps between the two conditions at tt, and by 55.8 ps at SE
       slew 5 ps and CLK slew 320 ps (14.5 against -41.3 ps). That run ended
       in SIGNOFF PASS.
     - Built.


Review of the ageing models
---------------------------

A reading of the ageing models against *Comparative Analysis of RD and
Atomistic Trap-Based BTI models on SRAM Sense Amplifier* found the
reaction-diffusion shifts, their signs, the gate source and the stress rule
sound, and two modelling faults. It is issue 14 of the project, which also
carries case U1 of *Design review of the architecture*. The numbers of each
failing case come from that reading and from the review, and were not
repeated for this page. The figures of each fix come from the tests named
beside it, and the report of run ci-d20b5d9 gives the shifts, ratios and
duties of the presets from that run's states.

.. list-table::
   :header-rows: 1
   :widths: 4 6 27 27 20 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - A1
     - high
     - Idle was read as powered down, and nothing said so outside a
       docstring. A flip-flop in a clock-gated block keeps its supply on with
       the clock low. M12 of DFFHQNx1, stressed in every state with CLK low,
       got duty 0.005 and -18.0 mV under the best preset at tt and 1e8 s,
       where the clock held low gives duty 0.995 and -70.8 mV.
     - ``cards/workloads.toml`` holds every workload with its idle reading,
       ``off`` or ``clock_low``. The presets keep ``off``, the paper's reading,
       and are computed from the paper's mixes in the card. With
       ``clock_low`` a transistor's duty adds the idle share times its stress
       in the clock-low states, the inputs and stored value held at their
       active-time probabilities. The report shows the best preset's greatest
       duty and shift under both readings.
     - ``tests/test_workload.py`` works M12's duty out by hand under the best
       preset (0.995 with ``clock_low``, 0.005 with ``off``), checks that a
       transistor never stressed with the clock low keeps its duty under both
       readings, works two small cells by hand, and refuses each fault of the
       workload card with the workload's name. ``tests/test_duty_report.py``
       picks the greater duty in both orders.
     - Built.
   * - A2
     - high
     - The trap model barely followed duty or lifetime. With capture times
       spread over twelve decades and emission times drawn apart from them,
       the best preset's greatest PMOS shift was 0.70 of the worst preset's,
       against 0.22 from the paper's delay increments (Section IV.B), and
       the shift at 1 s was already 40% of that at 1e8 s.
     - Capture times spread from 1 s to 1e8 s, and each trap's emission time
       is its capture time times a ratio of one to three decades, so a trap
       stressed a small share of the time empties before it fills. The
       capture and emission probabilities stay as the paper writes them. The
       card now gives a best-to-worst ratio of 0.218 with the trap model and
       0.329 with reaction-diffusion, and a 1 s to 1e8 s ratio of 0.047 and
       0.046, as ``tests/test_bti.py`` computes them and the report of run
       ci-d20b5d9 gives them.
     - ``tests/test_bti.py`` computes the figures from the card on the
       committed states of DFFHQNx1 at tt, and refuses a card just past each
       limit: the worst shift at 30 and 80 mV, the best-to-worst ratio at 0.15
       and 0.45, and the 1 s share at a quarter. The reaction-diffusion ratio
       stays between 0.187 and 0.428 for any relaxation coefficient, so no
       card can take it past either limit, and the test shows that instead.
     - Built.
   * - U1
     - high
     - Moving the card's load-time third-of-supply check to 100 C and 0.77 V
       refuses the stress card, whose PMOS shift at duty 1 is -452.7 mV there.
       Lowering its prefactor to pass brings ``S`` to about 57 mV, too small
       for the chi fault, whose least ratio over the CLK to QN rise table is
       1.37 at ``S`` near 100 mV.
     - ``load_card`` checks the BTI card at duty 1 and 1e8 s at every corner
       of the kit, each at its own supply and temperature, and names the
       corner that refuses it. ss comes nearest, 125.5 mV against 210 mV.
       The stress card is checked only where it is used, at tt with
       ``nbti_half`` and its lifetime, 99.95 mV against 233 mV.
     - ``tests/test_bti.py`` refuses a card that passes at tt and fails at ss
       naming ss, one that fails at tt_0p77 alone naming tt_0p77, and a stress
       card 0.1% past its bound at its own use naming tt_stress, each beside
       a case just inside that loads, and loads the committed stress card.
     - Built.


Review of the sample and regression plan
----------------------------------------

Before the aged samples and the regression were built, their plan had a review
of its own, described in *Design review of the architecture*, section *Review
of the sample and regression plan*. Its finding U1 belongs to the ageing models
and stands in `Review of the ageing models`_. The numbers of each failing case
come from the review and were not repeated for this page. The figures of each
state come from runs ci-08d1201 (the plan as first built) and ci-5bc33fd,
and from the trials exp1 to exp5, made while the regression was built to see
what the constraint fit lacks. Each trial
fitted the training samples of the flow together with direct runs of its own,
and was judged on the held-out points and on the direct grid of
``tt_traps_worst_1e8``. The trials are not part of the product, and none of
their samples is in the fit.

.. list-table::
   :header-rows: 1
   :widths: 4 6 27 27 20 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - U2
     - high
     - The fit's slew terms were logarithms only, while an aged constraint
       change grows roughly in proportion to slew (3.8, 7.6, 14.7 and
       26.6 ps up one column of a direct aged table). A per-sample fit of that
       form through its own five training pairs missed the held-out pairs by
       2.5 ps and the grid by 4.0 ps (3.1 ps optimistic), and the shared fit
       had 48 rows for 96 slew coefficients.
     - Each ``u`` enters with its products with both index values and with
       their logarithms. The 12 heavy uniform samples measure every
       constraint at the 3 by 3 grid of pairs of index 0, 3 and 6. CI keeps
       ``tt_traps_worst_1e8`` as a direct aged corner on the full grid and
       compares every entry with its prediction.
     - The held-out gate and the full-grid comparison of
       ``tt_traps_worst_1e8`` in run ci-5bc33fd. ``tests/test_fit.py`` works the
       features out by hand, and ``tests/test_samples.py`` checks the pairs
       of each sample.
     - Built, with one change to the plan. As planned, in run ci-08d1201,
       setup and hold missed their bounds: the held-out worst was -4.712 ps for setup
       (``reaction_diffusion_worst_1e07``, falling D at (5,5)) and +4.156 ps
       for hold, and over the direct grid -15.02 ps for setup and +15.29 ps
       for hold. The run's learning curve gives -4.229 ps for setup at 31
       training samples and -4.712 ps at 122. Trial exp1 measured the 24
       one-transistor samples at ``R`` with setup and hold at (0,0), (0,6),
       (6,0) and (6,6), and the worst over the grid fell from about 15 ps to
       5.7 ps. Trial exp2 added the same at ``R/2`` and gave 5.4 ps. Trial
       exp3 measured the same four pairs on the 9 reaction-diffusion and 9
       trap training samples and the stress sample, and gave 2.6 ps at worst
       on the pessimistic side and -1.7 to -2.8 ps on the optimistic side,
       still past the 1.5 ps bound. The sum of the one-transistor changes of
       exp1 and exp2, linear and quadratic in ``u``, misses the direct setup
       rise entry at (6,0) by 2.3 ps (-1.94 against -4.27 ps), so part of
       the aged setup and hold change does not add up transistor by
       transistor, and the fit has no term that joins two transistors. Trial
       exp4 measured every training sample of the models (the 9
       reaction-diffusion, the stress sample and the 40 trap samples) at the
       3 by 3 grid of pairs. A fit with the 9 reaction-diffusion samples, the
       stress sample and the 20 trap training samples of k below 25 among
       them met every held-out bound, and over the direct grid setup met its
       bounds (-1.03 to +1.20 ps) and so did rising-D hold, while falling-D
       hold missed by -2.06 ps at data slew 320 ps. Trial exp5 added clock
       slew index 4 and 5 to those 30 samples, and falling-D hold still
       missed by -2.3 to -2.4 ps. The 3 by 3 grid on 26 model vectors costs
       about 4,500 more transients a CI run, so the model vectors that train
       (the 9 reaction-diffusion samples, the stress sample and the 16 trap
       training samples of k below 20) measure setup and hold at (3,3) and
       its neighbours (0,3), (6,3), (3,0) and (3,6), about 2,700 more
       transients, and the samples of the plan are kept. In run ci-5bc33fd setup
       meets its bounds (held-out worst -1.019 ps, ``traps_10``, falling D at
       (5,5), and -1.380 ps over the direct grid, rising D at (6,0)) and is
       written. Hold meets its held-out bounds (worst -0.907 ps) and misses
       the direct grid at 2 of its 49 falling-D entries (-2.002 ps at (6,1)),
       so it is left out of every predicted library, pending row
       ``spec:aged_arc:DFFHQNx1_ASAP7_75t_R/hold_rising``.
   * - U3
     - high
     - signoff holds a written setup or hold to a run at the value plus 2 ps,
       and a direct entry sits up to 0.5 ps above its boundary, so a
       prediction 2 to 3 ps optimistic passes the specification's 3 ps bound
       and can fail signoff on a run that picks that point.
     - ``wearsheet check holdout`` holds setup and hold to 3 ps on the
       pessimistic side and 1.5 ps on the optimistic side, with no guard band
       fitted on the held-out set. A class that misses is left out of every
       predicted library and stands on the pending list with its measured
       error. The gate fails if a delay or slew class misses, or if a class
       that meets its bounds is left out.
     - ``tests/test_holdout_check.py`` passes a setup and a hold error of
       1.5 ps optimistic and 3 ps pessimistic and fails 1.51 ps, 1.6 ps and
       3.01 ps, passes a missed class only when it is left out, and fails a
       class left out that meets its bounds. signoff ``arcs`` on the
       predicted libraries.
     - Built. Hold misses its bounds in run ci-5bc33fd (row U2), so no predicted
       library holds it, and signoff's ``liberty`` check notes the left-out
       arc. Setup meets them and is written, and signoff's ``arcs`` check
       works the cell at each predicted setup of the aged corners and of
       ``tt_stress`` at one grid point.
   * - U4
     - medium
     - Single trap draws of the first card reach 86 mV at the median, 121 mV
       at the 90th percentile and 194 mV at most per sample (``u`` of 0.60
       against 0.26 at ``S``), so about one in ten samples leaves a design
       that stops at ``S``.
     - The design's reach ``R`` is the larger of ``S`` and the 99th
       percentile of the largest shift of 1000 single trap samples at the
       worst preset and 1e8 s. The report sets each sample's largest ``|u|``
       against the reach's, and a prediction beyond it names the transistors
       as an extrapolation, in the command's output and in the library's
       header.
     - ``tests/test_samples.py`` works the percentile out again and picks the
       larger of ``S`` and the percentile in both orders.
       ``tests/test_predict.py`` runs ``wearsheet predict`` with no ngspice
       on ``PATH`` on a shifts file beyond the reach, which names the one
       transistor past it, and on one inside it, which names none. The sample
       report of run ci-5bc33fd.
     - Built. In run ci-5bc33fd ``R`` is 136.7 mV against an ``S`` of 100.0 mV,
       a ``|u|`` of 0.406, and no sample passes it.
   * - U5
     - medium
     - Replaying the widening rule from the fresh entry plus and minus 1.9 ps
       on the moves of a CI run's aged tables gave 5.3 transients an entry at
       (3,3) and 6.1 at the outer pairs (up to 10), where the budget assumed
       5, and 53% to 82% of entries move by more than 1.9 ps.
     - An aged entry starts from the fresh entry plus the change already
       found in the same table, drawn against the slew. A table's first entry
       starts from the change that the deck's earlier table of the same pin,
       kind and data edge carried. Where four widenings do not straddle, the
       entry is searched again from the -200 to +300 ps bracket before it can
       fail. The budget is 6 trials an aged entry on the mean, with the
       reference runs counted apart, held by ``wearsheet check budget``.
     - ``tests/test_bisection.py`` runs the macro in ngspice on a stub whose
       boundary lies 80 ps from its start, with a carried change and with
       changes that grow with slew. ``tests/test_budget.py`` holds the
       samples' trials at and just past the budget. The transient counts of
       each source in the report of run ci-5bc33fd.
     - Built. In run ci-5bc33fd an aged setup or hold entry of the samples took
       5.46 trials on the mean over 1352 entries, and at most 12.


Review of the supply, ageing-model and format plan
---------------------------------------------------

Before the other supplies, the committed ageing models and the written formats
were handed out, the plan had a review of its own, described in *Design review
of the architecture*, section *Review of the supply, ageing-model and format
plan*. A random draw at that review predicted two shift vectors within the
reach with ``wearsheet predict`` and measured them with a deck of its own. It
found the case of row V6, and issue 20 of the project repaired it with rows V2
and V7 to V10. Issue 21 built the other supplies and the committed ageing
models with rows V1 and V5. Issue 22 built the Verilog models with row V4.
Row V3 belongs to the SDF of the reference design, which is not built yet and
stands on the pending list under ``spec:format:sdf`` and
``spec:check:icarus``. The numbers of each failing case come from the review
and were not repeated for this page, except where a row names a run.

The repair was found by trials on stored samples, listed after the table. Each
trial refitted the samples of a run with a fit of its own, and was judged as the
gate judges, on every held-out source apart and on every entry of
``tt_traps_worst_1e8``, measured directly. A ratio below is an error over its
bound, so that 1 is the bound. The trials are not part of the product, and none
of their samples is in the fit.

.. list-table::
   :header-rows: 1
   :widths: 4 6 27 27 20 16

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - V6
     - high
     - The held-out set held presets and trap draws alone, whose largest
       ``|u|`` is 0.25 against the reach's 0.41, and the product predicted
       far outside them without a warning. A vector drawn like the uniform
       design samples, inside the reach on every transistor, had predicted
       setup 7.8 to 8.8 ps pessimistic for falling D at data slew 320 ps and
       clock slew 10 ps and 12.1 to 13.1 ps for rising D there, and a
       heavy-tailed vector 9.0 to 9.5 ps for falling D. Left out one at a
       time, uniform training samples were missed by up to 19.6 ps on setup
       and 21.2 ps on hold (repeated on the samples of run dev20base, which
       are those of run ci-5bc33fd).
     - Held-out sources of random workloads, of the stress workload at 1e6 s
       and of uniform vectors, and a gate that judges every source apart. The
       model-vector sources meet the gate, and the product states its
       validated domain. A shift vector lies inside it when ``u M^-1 u`` is
       no greater than the domain's limit, where ``M`` is the second moment
       of the losses of drive ``u`` of the training model vectors and of the
       card's model vectors (every workload of the card and workloads by
       their numbers at the ends and middle of the card's ranges, both idle
       readings, both models, 1 to 1e8 s, and the stress workload), and the
       limit is the farthest of those vectors. A vector outside is still
       predicted and named an extrapolation. Setup and hold train on model
       vectors alone, with the constraint form of ``fit.constraint_features``
       and the pairs of the trials below.
     - ``tests/test_domain.py`` holds a vector just inside and just past the
       limit, every workload of the card with both models at 1 s and 1e8 s,
       the stress vector at 1 s and 1e8 s and 400 random workloads inside,
       and the uniform and box vectors outside. ``tests/test_predict.py``
       names a shifts file outside the domain in the command's output and
       the library's header. ``tests/test_holdout_check.py`` holds the gate
       of each source. The held-out gate of run ci-82a9c6d.
     - Built. In run ci-82a9c6d every model-vector source meets the gate.
       Its held-out worst errors are -1.320 ps for setup
       (``random_workload_19``, falling D at (6,1)) and -1.183 ps for hold
       (``traps_45``, rising D at (1,6)), and over the direct grid -0.844 ps
       for setup and -1.307 ps for hold (falling D at (2,5)), so both are
       written in every predicted library. The domain's limit is 614.7, set
       by ``traps_18``, and one held-out trap draw, ``traps_45``, lies outside
       it (3103) and is gated all the same. The uniform held-out vectors lie
       at 29,902 and more, and in run datasheet-b797025, made with the trap
       draws of the first plan below, they were missed by up to -33.24 ps on
       setup and -42.23 ps on hold, a figure outside the domain.
   * - V2
     - high
     - The budget booked 7,300 sample transients where the CI run measured
       9,947, and left out the new checks of committed models. At 0.44 s a
       transient that is about 57 minutes on 2 cores.
     - ``wearsheet check budget`` holds every ngspice transient of CI (fresh
       tables, states, the direct corner, the samples and the fault runs),
       as the runner counts them, to a ceiling of 12,800, and reports the
       count by step against the ceiling and the aim of 11,000.
     - ``tests/test_budget.py`` passes 12,800 and fails 12,801, and fails a
       missing, garbled or negative count, a job with no step, and a missing
       step. The budget section of the report of run ci-82a9c6d.
     - Built, and the plan not met. In run ci-82a9c6d CI ran 11,164
       transients, under the ceiling of 12,800 and 164 over the aim of
       11,000, and took 49.3 minutes on 2 cores against the plan of 45. The
       same work took 52.8 minutes in run ci-f34b4d5 and 61.1 in run
       ci-f48b797, past the specification's 60, where its aged samples took
       68.4 core-minutes on a machine that had slowed. Run ci-82a9c6d's
       yardstick transients ran at a median of 143 ms, against 142 ms in run
       ci-5bc33fd, but its aged samples took 56.8 core-minutes of ngspice jobs
       for 8,485 transients, 0.40 s a transient against 0.32 s for 9,947
       there. More of their setup and hold trials now lie at index 6, where
       the slow slews lengthen a transient, though no run measured that
       apart. With the checks of the committed ageing models, run ci-9252e4a
       ran 11,396 transients, 231 of them for the held-out vectors of those
       models, and took 64.4 minutes on 2 cores, its aged samples 73.8
       core-minutes. The miss stands in the pending list as ``plan:ci_time``.
   * - V7
     - high
     - The new held-out sources add about 1,630 transients to about 12,600,
       so the aim of 11,000 needed a cut of about 3,230, and a pending count
       had no ceiling under the specification's 60 minutes.
     - The ceiling of row V2 fails CI and never stands on the pending list.
       The training delay points are the corners and the centre of the grid,
       setup and hold train on model vectors alone and only where their
       largest ``|u|`` is at least 0.05, and the held-out uniform vectors,
       which give a figure outside the domain, are measured by ``make
       datasheet`` and not in CI.
     - ``tests/test_samples.py`` checks the points of each role and the size
       rule just under and just over 0.05. The budget section of the report
       of run ci-82a9c6d.
     - Built. The counts of each step in run ci-82a9c6d are in its report,
       and their total misses the aim by 164 (row V2).
   * - V8
     - high
     - The held-out pairs (1,1), (2,4), (4,2) and (5,5) keep both slews
       between 10 and 160 ps, while left-out uniform errors gather at data
       slew 320 ps and the direct grid's hold miss is at (6,1).
     - Held-out pairs (2,4), (4,2), (6,1) and (1,6).
     - ``tests/test_samples.py`` checks the pairs of each held-out sample. The
       held-out gate of run ci-82a9c6d.
     - Built. The worst held-out setup and hold errors of run ci-82a9c6d lie at
       (6,1) and (1,6).
   * - V9
     - high
     - The presets never stress M2 to M5, M10 and M11 of DFFHQNx1, so a
       workload with data probability 1 or ``clock_low`` idle moves them 2.4
       to 4.9 times further than any training model vector, and the card's
       ``gated`` workload was in no source.
     - A source of random workloads, 10 training and 10 held out, each drawn
       over the card's ranges (every share uniform in [0, 1], either idle
       reading, a lifetime log-uniform over 1 to 1e8 s, the models on
       alternate indices), and ``gated`` among the reaction-diffusion
       training lifetimes.
     - ``tests/test_samples.py`` draws each random workload again from its
       stream. ``tests/test_domain.py`` holds every workload of the card
       inside the domain. The held-out gate of run ci-82a9c6d.
     - Built. In run ci-82a9c6d the random-workload source's worst errors are
       -1.320 ps for setup and -0.999 ps for hold.
   * - V10
     - medium
     - A bound on the total loss of drive cannot serve as the domain: the
       stress vector's total is 3.18, between two uniform vectors of 3.11
       and 3.20 whose left-out hold errors are +3.49 ps and -9.49 ps.
     - The domain of row V6 is a second moment, not a total, and a held-out
       ``nbti_half`` vector at 1e6 s tests the stress direction.
     - ``tests/test_domain.py`` holds the stress vector at 1 s and 1e8 s
       inside and the uniform vectors outside. The held-out gate of run
       ci-82a9c6d.
     - Built. In run ci-82a9c6d the stress vector at 1e6 s is missed by -1.052 ps on
       setup and -1.095 ps on hold, and lies at 53.8 against the limit.
   * - V1
     - high
     - On a fresh clone ``wearsheet predict`` at 0.63 V stopped with "no
       states ... run the flow first", because the duty factors need the
       states record, which only the states deck writes, and the planned
       model held only the fit and the fresh tables.
     - The ageing model of a supply, ``models/CELL/ageing_CORNER.json``,
       holds the fit, the fresh tables, the states record of that supply and
       the kit header values that the writer needs, and ``wearsheet
       predict`` reads that file alone, computing every table before it
       writes anything.
     - ``tests/test_model.py`` predicts a corner of each supply and a shifts
       file at each supply with an empty build folder and ngspice off the
       PATH, and refuses a missing, truncated or garbled model, one without
       its states or fit, garbled states, a garbled fit and a supply with no
       model, each with the file's name and nothing written.
     - Built. In run ci-9252e4a CI predicted
       ``tt_0p63_traps_worst_1e8`` and ``tt_0p77_traps_worst_1e8`` from the
       committed models of run ageing-DFFHQNx1_ASAP7_75t_R-8839407 in 0.59 s
       each, and ``tests/flow`` held their CLK to QN at 20 ps and 2.88 fF
       to a deck of its own within 0.3 ps, where the tables of 0.70 V miss it
       by 17% at 0.63 V.
   * - V5
     - medium
     - A change to the capacitance deck moves D's capacitance by 20%. CI
       rebuilds the 0.70 V model, the committed 0.63 V and 0.77 V models keep
       the old figure, signoff compares capacitance only within a factor of
       1.35 and the held-out vector measures no capacitance, so CI passes
       while the libraries of the supplies disagree.
     - Each ageing model records the SHA-256 of the decks, the cell
       description, the netlist writer, the BTI and workload cards and the
       fit's code with its validated domain. ``wearsheet check digests``
       recomputes them in CI and fails on a changed, new or missing file,
       naming the ``make ageing CELL=...`` run that is needed.
     - ``tests/test_model.py`` fails a model after one changed byte of
       ``decks/delay.sp.j2``, naming the file, fails a deck added or a cell
       description gone, fails a model without digests, and passes an
       unchanged tree and every committed model.
     - Built. In run ci-9252e4a the three committed
       models' digests matched the tree.
   * - V4
     - medium
     - Icarus ignores SDF ``TIMINGCHECK`` entries and ``$setuphold``, so a
       behavioural check on the fresh specparams keeps the fresh setup under
       an aged SDF. A falling D 1.5 ps before CLK violates the aged setup
       (2.51 ps) and not the fresh one (0.77 ps), and the bench would store
       it cleanly.
     - The Verilog model of each cell carries a behavioural check whose limits
       are module parameters, read from macros. Every library that wearsheet
       writes has an include beside it, ``NAME.vh``, that sets them to that
       library's own setup and hold at the stated point, and to no check
       where the library leaves a class out. ``wearsheet check specify``
       holds each value of each include and each specparam to its library's
       entry at the stated point, as written.
     - ``tests/flow/test_icarus.py`` compiles the model of DFFHQNx1 with
       ``-gspecify`` and moves D down between the fresh and the aged setup of
       falling D at the stated point, which must go to x under the include of
       ``tt_traps_worst_1e8`` and store cleanly under the fresh one, and an
       edge well before both, which stores cleanly under both.
       ``tests/test_verilog.py`` holds the check's rule just inside and just
       past each limit on both sides of the clock. ``tests/test_specify_check.py``
       fails an include of another library.
     - Built. In run ci-88c4670 the fresh setup of falling D at the stated
       point is 0.335 ps and that of ``tt_traps_worst_1e8`` 2.212 ps. A D
       edge 1.274 ps before CLK went to x under the aged include and stored
       cleanly under the fresh one, and CLK to QN under ``-gspecify`` equalled
       its specparams to 1 fs. signoff's ``logic`` and ``liberty`` checks
       passed the model of DFFHQNx1 in that run, and the models of the other
       five cells in their release runs at five corners
       (release-DHLx1_ASAP7_75t_R-b9f77f6, release-ICGx1_ASAP7_75t_R-b9f77f6,
       release-DLLx1_ASAP7_75t_R-a0bb12a, release-DFFHQNx3_ASAP7_75t_R-a0bb12a
       and release-SDFHx1_ASAP7_75t_R-a0bb12a).

The trials, in the order they were made. Runs dev20base to dev20ref measured
samples with decks of the product in a scratch folder, and their reports were
not kept.

- Run dev20base repeated run ci-5bc33fd with its code, and gave its figures to
  every digit. The left-out uniform errors of row V6 come from its samples.
- Run dev20x measured 172 samples: those of the old plan with the new sources
  (random workloads, ``gated``, the stress vector at 1e6 s, 6 held-out uniform
  vectors), every training model and uniform vector with setup and hold on the
  3 by 3 grid, and every held-out vector at (2,4), (4,2), (6,1), (1,6), (1,1)
  and (5,5). With the old plan's pairs and form the new sources gave setup
  -1.46 ps and hold -2.51 ps (``traps_30``, (6,1)), and the 3 by 3 grid on
  every training vector still left hold at -1.97 ps over the direct grid at
  (2,5). Even a fit of the old form to all 49 entries of the direct corner
  alone misses falling-D hold by -1.90 to +1.43 ps, because its terms of one
  slew each cannot follow a change whose rise with clock slew depends on the
  data slew. Fitted to one training vector's own 3 by 3 pairs, the old form
  misses falling-D hold by up to 5.44 ps and a form with the product of the
  slews by 1.12 ps.
- Run dev20y measured the training vectors of dev20x at the pairs of index 5,
  (0,5), (3,5), (5,0), (5,3), (5,5), (5,6) and (6,5). With the square roots
  and cross terms of ``fit.constraint_features`` and the 4 by 4 grid of index
  0, 3, 5 and 6 on every training model vector, every source and the grid met
  the gate (worst ratio 0.96), at about 19,400 transients of setup and hold
  training, far past the ceiling. A reduced-rank fit of the same terms (rank 2
  to 5) gave worst ratios of 0.97 to 1.10, no better than the full form.
- Cheaper plans on the same samples: dropping setup and hold from the uniform
  training vectors kept every model-vector source within the gate (worst
  ratio 0.96 against 0.94 with them), training vectors whose largest ``|u|``
  is under 0.05 added nothing, and every trap draw that trains needed its own
  corner pairs (with pairs on the draws of k below 20 alone the trap source
  missed at ratio 1.30 for setup and 1.22 for hold). Random
  workloads, reaction-diffusion and the stress vector on the 3 by 3 grid and
  trap draws at the corners and the centre, each where ``|u|`` reaches 0.05,
  met the gate at ratio 0.90 for setup and 0.87 for hold, at about 5,800
  transients. The same with the trap draws at the corners alone missed hold
  at ratio 1.15, and with the trap draws at (0,6), (3,3) and (6,0) it met
  the gate at ratio 0.88 and 0.87 at about 4,350 transients. Run dev20a
  measured the first plan, and CI took 68.9 minutes on 2 cores on it (run
  ci-b797025), so the trap draws took the second.
- Delays and slews trained at the corners and the centre alone met their
  bounds on every model-vector source at ratio 0.38 and 0.29, against 0.35
  and 0.21 with the 3 by 3 points.
- Runs dev20boxr and dev20boxs measured 16 held-out vectors drawn uniformly
  with each NMOS within 34.8 mV, the greatest reaction-diffusion NMOS shift
  of any workload at 1e8 s, and each PMOS within 136.7 mV or within 100 mV.
  The fit as built misses them by up to 6.9 ps on setup and 4.9 ps on hold,
  so a bound on each transistor or each type cannot serve as the domain
  either. The domain of row V6 places them at distances of 4,778 and more
  against its limit of 614.7, and the 30 uniform vectors at 29,902 and more.
- Run dev20ref measured 8 held-out vectors again with the reference trial of
  each table at the grid's first data slew, as the fresh tables take it. The
  sample deck had taken it at the table's own first data slew, so a vector
  with no shift read +0.475 ps from its fresh entry at (6,1) of falling-D
  hold, and 0 after the change.
- Run dev20a measured the first plan, with the held-out uniform vectors, and
  run dev20c measured the trap draws that train again at (0,6), (3,3) and
  (6,0).
- After run ci-82a9c6d missed the aim and the plan of row V2, trial
  dev20pairs refitted its samples with fewer training pairs of setup and
  hold, and first as built, which gave its figures to every digit (worst
  ratio 0.88 for setup and 0.87 for hold). Random workloads at the corners
  and the centre alone raised the worst setup ratio of the trap draws from
  0.82 to 0.94, and at (0,6), (3,3) and (6,0) the random source's to 1.02.
  Reaction-diffusion at the corners and the centre raised the trap draws'
  to 0.93, both sources there took the grid's setup to 1.24, and both on the
  3 by 3 grid less (6,6) took the grid's hold to 1.63. Each cut traded
  accuracy for its transients, so the plan stands and the aim is missed.


Probes of the second review
---------------------------

The probe scripts and their waveforms are kept out of the repository. The
ngspice probes load the kit's TT card and a netlist written by
``wearsheet.kit.setup``, with the options of the project's decks. The maximum
step is 1 ps instead of the decks' 10 ps, so that short pulses are resolved.
Inputs are straight ramps of 20 ps slew (25 ps full ramp), and the output load
is 2.88 fF. ngspice warned of a singular matrix at the start of each transient
and resolved it by gmin stepping.

Constraint fit at one slew pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The script draws 65 made-up samples of 26 signed drive losses, uniform between
0 and 0.25, with every second transistor negative as a PMOS would be. Each
transistor gives the architecture's six features, ``u``, ``u ln s1``,
``u ln s2``, ``u (ln s1)^2``, ``u (ln s2)^2`` and ``u^2``, with slews in ps. The
fit is ``StandardScaler`` and ``RidgeCV``, with alpha chosen by ``GroupKFold``
over samples. The target is 6 ps times the sample's total drive loss over the
training mean, the same at every slew pair, and the prediction is taken for 20
further vectors whose true change averages 6.191 ps. The ratio was the same for
all 20 vectors, and equals ``(1 + l1 + l2 + l1^2 + l2^2) / 5`` with
``l = ln s / ln 40``.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 14 22

   * - Index pair
     - Slews (ps)
     - Trained at (3,3), predicted (ps)
     - Ratio to true
     - Ratio with the rule's four extra pairs
   * - (0,0)
     - 5, 5
     - 2.790
     - 0.451
     - 0.998 to 1.002
   * - (1,1)
     - 10, 10
     - 3.749
     - 0.606
     - 0.999 to 1.001
   * - (3,3)
     - 40, 40
     - 6.191
     - 1.000
     - 1.000
   * - (5,5)
     - 160, 160
     - 9.333
     - 1.507
     - 0.998 to 1.001
   * - (6,6)
     - 320, 320
     - 11.166
     - 1.804
     - 0.997 to 1.002
   * - (2,4)
     - 20, 80
     - 6.278
     - 1.014
     - 1.000
   * - (4,2)
     - 80, 20
     - 6.278
     - 1.014
     - 1.000

The held-out pairs (2,4) and (4,2) see an error of 1.4% of the change, so the
3 ps bound of the held-out gate would catch it only for a change above 200 ps.
At (1,1) and (5,5) the error is 39% and 51%, which the bound catches once the
change is above about 8 ps and 6 ps. This is why the rule adds those pairs. The
last column refits with the first 24 samples, standing for the uniform design
samples, also at (0,3), (6,3), (3,0) and (3,6), 161 rows in all.

Clock gate disabled near the clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ports of ICGx1_ASAP7_75t_R follow the kit's ``.subckt`` line.

.. list-table::
   :header-rows: 1
   :widths: 10 30

   * - Port
     - Drive in the probe
   * - VSS
     - 0 V
   * - VDD
     - 0.70 V
   * - ENA
     - high from the start, falling once at the swept time
   * - SE
     - 0 V
   * - CLK
     - low, rising once with its 50% point at 312.5 ps
   * - GCLK
     - 2.88 fF, largest value taken from 250 ps to the end, final level taken
       395 ps after the CLK edge

The time is from the 50% point of the ENA fall to the 50% point of the CLK rise,
positive when ENA falls first. A sweep from -40 ps to +40 ps in 5 ps steps found
the boundary between 30 ps and 35 ps, and finer sweeps found it between
34.5791 ps and 34.5792 ps. One ngspice process ran each sweep.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 18

   * - ENA before CLK (ps)
     - Largest GCLK (V)
     - Share of supply
     - Final GCLK (V)
     - CLK to GCLK at 50% (ps)
   * - ENA held high
     - 0.700
     - 100%
     - 0.700
     - 26.4
   * - -40 to 20
     - 0.700
     - 100%
     - 0.700
     - 26.3 to 26.4
   * - 25
     - 0.700
     - 100%
     - 0.700
     - 27.5
   * - 30
     - 0.700
     - 100%
     - 0.700
     - 39.6
   * - 34.55
     - 0.700
     - 100%
     - 0.700
     - 102.3
   * - 34.5791
     - 0.700
     - 100%
     - 0.700
     - 168.1
   * - 34.5792
     - 0.379
     - 54.1%
     - 0.000
     - 185.1, then back to 0 V
   * - 34.5793
     - 0.185
     - 26.4%
     - 0.000
     - none
   * - 34.5794
     - 0.121
     - 17.3%
     - 0.000
     - none
   * - 34.5795
     - 0.087
     - 12.4%
     - 0.000
     - none
   * - 34.5796
     - 0.066
     - 9.4%
     - 0.000
     - none
   * - 34.58
     - 0.030
     - 4.2%
     - 0.000
     - none
   * - 35
     - 0.001
     - 0.2%
     - 0.000
     - none
   * - 40
     - 0.001
     - 0.1%
     - 0.000
     - none

Every trial that ended disabled would pass a final-level test. With the 10%
standing-output limit, trials up to 34.5795 ps fail and the entry lies where the
excursion is below 10%. The window of runts above 10% is about 0.0004 ps wide at
a 1 ps maximum step, so a bisection to 0.5 ps rarely lands in it, but only the
excursion limit keeps it out. How the window's width depends on the step was not
studied.

Latch transparent at the data edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DHLx1_ASAP7_75t_R (ports VSS, VDD, CLK, D, Q) had CLK rise at 100 ps and fall
with its 50% point at 1200 ps. D moved with its 50% point at 700 ps, 500 ps
before the closing edge, as the push-out reference places it. One ngspice
process ran both data edges.

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 22 22

   * - D edge
     - Q at 50% (ps)
     - D to Q (ps)
     - Q edge before the closing CLK edge (ps)
     - Q edge after the closing CLK edge
   * - rise
     - 735.8
     - 35.8
     - 464.2
     - none
   * - fall
     - 738.9
     - 38.9
     - 461.1
     - none

The clock-to-output measure from the closing edge failed on both edges, because
Q had moved long before it. A push-out judged on that delay has no reference,
which is why the rule judges a latch's setup on its D-to-Q delay.
