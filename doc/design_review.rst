Design review
=============

The plan of jiwear went through a design review before any design work, against the requirements only, and a second set of cases came later from a reading of the plan and its specification. This page keeps each finding that held, its failing case, the change it made to the design, and the test or run that must show it fixed. Where that test is not built yet, the row in ``signoff/pending`` is named. The failing cases of the first review are quoted as *Design review of the architecture* gives them and were not rerun here. Each figure of the second review names the run that made it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 22 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - test or run
   * - 1
     - Three planted faults (nMOS stressed at DF 0, stress time in ms, eta in um^2) could not be caught.
     - high
     - The aged-minus-fresh check gave the calculator and ngspice the same shifts, so a fault in making them moved both sides. At DF 0.5 every input-driven device has duty 0.5, so swapping the nMOS and pMOS duty changes nothing. Reading 1e8 s as ms moves nand3_2 A to Y fall by 0.7%, well inside signoff's 5%. Eta in um^2 gives a 31 kV shift, the delay model returns NaN and the fault's build crashes.
     - A shift-table check against ``scripts/reference_shifts.py`` at DF 0, 0.5 and 1 and two stress times (1%), and an aged-minus-fresh check from the reference's shifts on named arcs. The calculator refuses a shift of Vdd - Vth or more. A fault's build only recompiles.
     - the shift-table check and the DF-and-time check in ``make checks``, and the six ``[[fault]]`` entries of ``signoff/sky130hd.toml``
   * - 2
     - Grouping transistors by gate net mixed devices of different stages.
     - high
     - In sg13g2_mux2_1 S falling, XP1 alone at 80 mV adds 14.55 ps and XP0 alone 0.003 ps, but one group gives both their width-weighted mean. The model is 47% off the shift and the group's sigma 29% low. ebufn_2 TE_B and mux2i_1 S fail the same way.
     - A group is the parallel fingers of one device: one type, one gate net and one unordered pair of source and drain nets.
     - groups are built this way by ``transistor_groups`` (``tests/cpp/test_arc_model.cpp``); the unseen shift vectors on mux2i_1 S, ebufn_2 TE_B and sg13g2_mux2_1 S wait for those cells, and the Monte Carlo for ``check:monte-carlo``
   * - 3
     - Interpolating in log slew and log load disagreed with OpenSTA's linear reading of NLDM tables.
     - high
     - Delay is nearly affine in load, and sky130's load ratio of 2.84 puts log interpolation 10 to 14% high mid-interval (nand3_2 fall, last interval +13%).
     - Tables are read bilinearly in slew and load, as NLDM is. The characteriser checks linear interpolation against ngspice between grid points and splits intervals that miss.
     - ``tests/cpp/test_interpolate.cpp`` and ``tests/cpp/test_arc_model.cpp``; ``jiwear characterise``, which fails where interpolation still misses ngspice by more than 5% or 2 ps when refinement stops (``tests/cpp/test_characterise_steps.cpp``); the unseen-point check; signoff's arcs check between points
   * - 4
     - The characterisation budget was 2.5 times too small and its time step too coarse.
     - medium
     - 34 sky130 and 22 SG13G2 arcs with 1 + 2G runs a point need 37,044 transients on 7 by 7 grids. A 20 ps step moves sg13g2_inv_1 fall by 0.96 ps and the 40 mV shift by 4 to 7%.
     - Both edges in one transient, shifted runs on every other grid point, groups without effect recorded as zero, and a 5 ps maximum step checked once against 1 ps.
     - CI prints the transient count and the wall and processor time of each stage. ``jiwear step-check`` in ``make checks`` holds delay and slew at the middle of nand3_2 A to Y's grid within 0.1 ps of a 1 ps run. Every active group takes 40 mV and 80 mV on the sensitivity grid (every other point of each axis and the last). A group on the related pin also takes 80 mV at every grid point, because a slope read from every other point missed by up to the whole aged-minus-fresh bound at the points between.
   * - 5
     - The delay-sigma check could not catch a factor of 2 at ordinary points.
     - medium
     - sg13g2_inv_1 fall at 3 fF has a delay sigma of about 0.49 ps, under the 0.5 ps floor, so a sigma of 0 or twice the true one passes. A 100-sample sigma has a 7.1% standard error.
     - The Monte Carlo runs at the largest slew and load of named arcs with a delay sigma of at least 2.5 ps, and fails if its point drops below that.
     - ``jiwear monte-carlo`` in ``make checks`` at the largest slew and load of nand3_2 A to Y and o21ai_1 A1 to Y, which fails on a model delay sigma under 2.5 ps; its tests fail a halved and a doubled sigma (``tests/cpp/test_checks.cpp``)
   * - 6
     - Table 4 does not fix tau_cl, and a free fit made an unstressed device shift by 7 mV.
     - medium
     - The free fit gives tau_cl = 4.0 tau_el, so a device at duty 0 has a mean capture probability of 0.194 and a 7.0 mV shift, where the paper expects no degradation of an unstressed pMOS.
     - tau_cl = 1e4 tau_el, fixed. tau_eh = 2.228 tau_el and tau_ch = 0.09155 tau_el are fitted to the means of Table 4 (0.31 mV rms).
     - ``tests/cpp/test_bti.cpp`` (duty 0 and duty 1), ``tests/python/test_fit_time_constants.py``
   * - 7
     - The SDF triple of mean and plus and minus 3 sigma cannot match the aged Liberty path within 1%.
     - medium
     - OpenSTA reads only the min and max fields, so a max path is a sum of per-stage mean + 3 sigma, several percent above the NLDM mean path.
     - The SDF path is compared with the calculator's own sum of per-stage mean plus or minus 3 sigma along the same path.
     - ``check:sdf-path`` (not built yet)
   * - 8
     - The slew axis started above real instance slews.
     - medium
     - SG13G2's first slew point of 18.6 ps is above the 17.3 ps fall of buf_4 into 6 fF, so the calculator refuses and no SDF is written. Ports without an input transition have a slew of 0.
     - The slew axis starts at the fastest output transition that any library cell reaches at its smallest load, and the test design's ports carry an input transition.
     - not built yet: the slew axis still starts at the kit header's first driver-waveform slew (``arc:slew-axis``), and the SDF run waits for ``views:sdf`` and ``design:paths``

Second review
-------------

Each case was run as the shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - case
     - what was run or found
     - state
   * - 1
     - A power-law factor on the fresh delay cannot represent a delay that is negative or near zero.
     - ``signoff extract signoff/sky130hd.toml sky130_fd_sc_hd__nor2_1``, then ``jiwear characterise --kit tests/cases/kit/nor2_1_probe.toml --corner tt --cell sky130_fd_sc_hd__nor2_1 --out build/probe`` (1,780 transients) and ``jiwear delay`` at a 1.5 ns input slew, with the build of commit b8a8292. B to Y falling is -13.8 ps at 0.5 fF, -1.9 ps at 0.82 fF and 9.2 ps at 1.14 fF, the first three load points, so it rises through zero between 0.82 fF and 1.14 fF. The case holds.
     - Fixed. Each group adds a delay change a x + b x^2 through its 40 mV and 80 mV runs, and each nMOS and pMOS group on one gate net adds a coupling c x_g x_h from their joint runs, so no ratio to the fresh delay is taken. The unseen-point and DF-and-time checks in ``make checks`` judge the form on nand3_2 and o21ai_1.
   * - 2
     - No check sees whether the written aged Liberty holds the right ageing.
     - Not simulated. At the largest slew and load of nand3_2 A to Y the aged library moves cell_rise by 66.1 ps (3.8%) and cell_fall by 68.2 ps (4.3%), as ``scripts/check_liberty_ageing.py`` in ``make checks`` at commit b8a8292 reads them through OpenSTA. Signoff's arcs check allows 5% on each corner, so a wrong shift in the written tables can pass it.
     - Fixed. ``scripts/check_liberty_ageing.py`` reads nand3_2 A to Y from both written libraries with OpenSTA at the largest slew and load, and at one point between grid points in the last interval of both axes, and holds their difference to the DF 0.5 ngspice runs of the DF-and-time check at the same points, within 10% or 0.5 ps (``make checks``).
   * - 3
     - Slew sigma and the Liberty sigma tables have no reference.
     - The Monte Carlo of nand3_2 A to Y and o21ai_1 A1 to Y measures the slew sigma with the delay sigma, and every sigma the calculator gives there lies within 20% (``reports/sky130hd/README.md``).
     - Fixed. ``jiwear monte-carlo`` compares slew sigma as well as delay sigma, and ``scripts/check_liberty_ageing.py`` reads the delay and slew sigma of the aged library through OpenSTA and holds them to the Monte Carlo, within 20% or 0.5 ps (``make checks``).

Cost and edges
--------------

A later reading of the changed plan (section-only model library, ``alter`` without ``reset``, one edge a transient, a measured time step, committed arc models and ``jiwear jobs``) gave four more findings. They keep the numbers of *Design review of the architecture*.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - case
     - what was run or found
     - state
   * - 9
     - A three-state enable arc cannot start from its DC state: with TE_B high, ebufn_2's Z rests at 25% of the swing before a falling edge and 75% before a rising one, a leakage balance, so neither edge crosses 50%.
     - Not run here, because ebufn_2 is not characterised yet. The figures are the review's.
     - Open. A source behind a switch holds the output at the other rail for the operating point and is released before the edge, and a test holds the output within 2% of that rail when each enable edge starts. Both wait for ebufn_2 (``check:three-state-enable-start`` in ``signoff/pending``).
   * - 10
     - A library-wide slew axis breaks when only a fixed list of cells is refitted, because a committed model whose code and decks are unchanged keeps an old axis.
     - ``jiwear slew-axis`` found the axis of each kit over all of its cells (sky130hd from 12.4 ps, set by o21ai_1 B1 to Y falling; sg13g2 from 8.59 ps, set by a21oi_1 B1 to Y falling) and ``make characterise`` wrote it into the kit files. Every committed model in ``char/`` carries a SHA-256 digest of its code, decks, kit file, limits file, model files, netlist, Liberty header and ngspice version, and ``tests/cpp/test_committed.cpp`` changes each of them in turn.
     - Built. ``jiwear models`` in ``make libs`` fails on any model whose digest differs from its current inputs, naming the model and the input, and ``jiwear axis-check`` in CI drives every cell of both kits at the axis start at its smallest load.
   * - 11
     - ``jiwear jobs`` could not print independent jobs, because a sweep job needs its cell's load axis, step choice and screen first.
     - ``jiwear jobs`` prints three phases: one setup job a cell (load axis, grid, time step, written to ``setup.json``), one sweep job a cell and related pin, and one assembly job a cell. ``make libs`` runs the list of the fixed cell through ``xargs``, and the model it assembles must be byte-identical to the committed one, which the built-in runner of ``make characterise`` wrote.
     - Built. The sweep jobs screen their own arcs, and the assembly makes the same screen decisions again from the runs, so no job depends on another job of its phase.
   * - 12
     - The 2-core budget had no margin, and one edge a transient doubles the transient count.
     - ``.ci/run`` on a clean clone of commit a2aef18, pinned to two cores: 632 s in all, with 174 s for the fixed list (nand3_2 through the job list, 5,496 transients), 3 s for the libraries and the axis check, 90 s for the checks on every cell and 59 s for signoff. On an idle machine the one-edge method takes 0.41 of the old CPU for both cells (632 CPU-s against 1,533 CPU-s on 4 workers, ``reports/sky130hd/README.md``).
     - Built. CI refits one cell a kit, fails a stage whose transient count passes its budgeted count (``.ci/budget.toml``), and prints each stage's wall and processor time, which the README's budget table keeps. The cost target of a quarter of the old CPU is not met (``arc:characterisation-cpu``).

Third review
------------

A reading of the committed-model design and a try of every light command gave the findings below, each with the test that fails on its defect.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - case
     - what was run or found
     - state
   * - 1
     - A committed model's own numbers were not checked, so a hand edit or a merge of two refits reached the libraries.
     - A copy of the nand3_2 model with ``cell_fall`` at 12.4 ps and 0.5 fF changed from 28.17 ps to 99.9999 ps passed ``jiwear models``, and ``jiwear delay`` answered 99.9999 ps. A second ``"cell_fall"`` key was taken silently, and a table under a group marked ``"zero": true`` was ignored.
     - Fixed. The second line of a model holds the SHA-256 of the rest of its text, and every reader goes through ``read_committed_model``, which checks it, prints the parsed model again and requires the same bytes, and refuses a model whose cell is not its file name. ``tests/cpp/test_committed.cpp`` (``CommittedFile.ChangedValueFails``, ``DuplicateTableKeyFails``, ``TableUnderZeroGroupFails``, ``CellOtherThanItsFileNameFails``, ``MissingSelfDigestFails``), and ``tests/cpp/test_calculator.cpp`` (``ModelReaders.*``), which runs ``jiwear models``, ``jiwear liberty`` and ``jiwear delay`` on each of the four defects.
   * - 2
     - Phase files were not tied to their inputs or to each other, so a sweep could run a new netlist on an old grid and an assembly could read a sweep made at other shift steps.
     - ``check_setup`` compared only cell, corner and arc labels, and the assembly checked a sweep only for its cell, corner and pins.
     - Fixed. ``setup.json`` holds the digest of the model's inputs and each sweep file the SHA-256 of the ``setup.json`` that it read. Sweep and assembly refuse a mismatch, naming both files, and the README's job loop stops at the first failed phase. ``tests/cpp/test_phases.cpp`` (``PhaseInputs.SetupFromOtherInputsIsRefused``, ``SweepFromAnotherSetupIsRefused``, ``SetupWithoutInputsIsRefused``, ``SweepWithoutItsSetupDigestIsRefused``).
   * - 3
     - The code list missed code that characterisation runs.
     - ``write_zero_shift_netlist`` and the phase plumbing lived in ``app/main.cpp``, which the list leaves out, so an edit there changed no digest.
     - Fixed. Both are in ``src/arc/phases.cpp``, which is listed, and ``app/main.cpp`` holds the command line. ``CommittedCode.CoversTheModelFolders`` in ``tests/cpp/test_committed.cpp`` requires ``src/arc/phases.cpp`` in the list and ``app/main.cpp`` out of it.
   * - 4
     - The axis search and the axis check could simulate a stale netlist, because each wrote the zero-shift netlist only when it did not exist.
     - After a new extraction both simulated the old netlist in their work folders.
     - Fixed. Both write the netlist afresh on every run. ``AxisCheckNetlist.ChangedExtractionIsSimulated`` in ``tests/cpp/test_slew_axis.cpp`` runs ``jiwear axis-check`` twice around an added output load and requires the load in the simulated netlist and other transitions in the output.
   * - 5
     - A lost transient-log line exited 0, so a full disk dropped a command's transients from its stage's total.
     - The line was written when the stream closed, after the error check.
     - Fixed. The line is appended and closed after the command's runs, and a failed write fails the command. ``CommandFiles.TransientLogInAMissingFolderFailsTheCommand`` in ``tests/cpp/test_command_line.cpp``.

Fourth review
-------------

The aged library of the third landing held 7 of its 14 timing groups, because the model's aged-minus-fresh output slew missed its bound between grid points. The ramp-end coordinate answers that, and a reading of the changed plan and a try of the landed project as a reliability engineer gave the rows below. Rows 18 to 26 keep the numbers of *Design review of the architecture*, and their failing cases are quoted as it gives them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 22 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 18
     - The aged-minus-fresh output slew has a corner that bilinear tables in slew and load cannot follow.
     - high
     - inv_1 A to Y fall at 1409 ps and 113 fF, at the unseen check's shifts: ngspice 1.207 ps, the form fitted at that point 1.226 ps, read bilinearly from the four grid points 2.954 ps. At 80 mV the change runs from 0.60 ps to 23.3 ps inside that grid cell. On 5,652 points between grid points of inv_1 and nand2_1 A to Y, bilinear tables missed by up to 7.89 times the bound with every transistor at its own shift, and a plain 31 by 31 grid still missed by 2.9 times with every transistor at 80 mV.
     - The switching group's delay and slew responses are stored per slew row at knots of the fresh ramp-end margin v_f (-80, -60, -40, -20, 0 and +40 mV), read in v_f near the corner and at the query's load away from it.
     - ``RampEnd.*``, ``KnotPlacement.*``, ``BuildRow.*`` and ``SwitchingGroups.*`` in ``tests/cpp/test_ramp_end.cpp``; the stored centre figure of every arc and its Liberty gate, ``CentreFigure.*`` in ``tests/cpp/test_omitted.cpp``; the unseen points on the corner; ``jiwear knot-check`` in ``make checks``
   * - 19
     - A left-out arc lost its paths without a word.
     - high
     - The tt_aged library held inv_1 and mux2i_1 with a function and no arc. The path a to inv_1 to nand2_1.A to y reported 0.12 ns on tt and "No paths found." on tt_aged, with exit status 0.
     - When any arc of a cell is left out of an aged library, the whole cell is left out, so that linking fails. ``scripts/check_pocv_chain.py``, the one script that reads an OpenSTA path report, times its chain by a virtual clock and fails on "No paths found." and on an unconstrained endpoint.
     - ``AgedLibraries.CellOfAListedArcIsLeftOutOfBothAgedLibrariesAndKeptInTheFreshOne`` in ``tests/cpp/test_aged_libraries.cpp``; ``test_no_paths_found_fails``, ``test_unconstrained_endpoint_fails``, ``test_report_without_a_required_time_or_a_slack_fails`` and ``test_library_without_the_arc_gives_no_paths_found`` in ``tests/python/test_check_pocv_chain.py``
   * - 20
     - The written aged library's own error between grid points was not judged.
     - high
     - With grid loads as knots the library's grid values do not change, so OpenSTA's bilinear read of inv_1 A to Y fall_transition at 1358 ps and 128.6 fF stays 4.602 ps against ngspice 4.047 ps (0.555 ps where 0.5 ps is allowed), while the calculator passes.
     - The written library is held to its own figures: values through signoff, the aged-minus-fresh delay at the DF-and-time and corner points through OpenSTA, and timed paths. Its slew change between grid points is reported, not gated. The stored centre figure uses 30, 50 and 70 mV and an unequal vector.
     - the corner-point tests of ``tests/python/test_check_liberty_ageing.py`` (``test_shift_at_a_corner_point_just_inside_and_past_ten_percent``, ``test_slew_report_far_past_its_bound_never_fails``); ``CentreFigure.*`` in ``tests/cpp/test_omitted.cpp``; ``scripts/check_liberty_ageing.py`` on every unate arc of the aged library in ``make checks``
   * - 21
     - Omission followed a corner's name, not the model.
     - medium
     - A copied kit with a corner at DF 1 after 3.15576e8 s wrote all 14 timing groups, including the seven left out of tt_aged, with no note.
     - A row ``omitted:CORNER:CELL:RELATED:OUTPUT`` names the fresh corner of the model and leaves the cell out of every aged library written from it. ``jiwear liberty`` prints each arc and cell that it leaves out, ``jiwear delay`` prints the row on standard error, and a row keyed by an aged corner is refused.
     - ``AgedLibraries.CellOfAListedArcIsLeftOutOfBothAgedLibrariesAndKeptInTheFreshOne``, ``CopiedKitWithItsOwnAgedCornerLeavesTheCellOut``, ``DelayOfAListedArcPrintsItsRowOnStandardErrorAndAnswers`` and ``DelayRefusesAMissingOrGarbledPendingFile`` in ``tests/cpp/test_aged_libraries.cpp`` (the test kit ``tests/cases/kit/aged_corners.toml`` with two aged corners); ``ListedArcs.*``, ``OmittedCorners.*`` and ``ListedShiftMiss.*`` in ``tests/cpp/test_omitted.cpp``
   * - 22
     - A slew row could lack a knot at the query's v_f.
     - medium
     - mux2i_1 S to Y fall at 67.6 fF: v_f is about -3 mV at 1282 ps and -86 mV at 1500 ps, so a query at 1391 ps reads about -48 mV, past the last knot of row 1500 and inside the corner band.
     - Rows get knots past their load axis out to the v_f that the neighbouring row reaches there, when it lies in the corner band. A row that still cannot reach the query's v_f, far from the corner, is read at the query's load.
     - ``KnotPlacement.NeighbourEndInTheBandGivesKnotsPastTheAxis``, ``KnotPlacement.NeighbourStartInTheBandGivesKnotsBelowTheAxis`` and ``RampEnd.MarginPastARowIsReadAtTheQueryLoad`` in ``tests/cpp/test_ramp_end.cpp``; ``jiwear knot-check`` at both ends of the axes
   * - 23
     - A corner point could not always be placed.
     - medium
     - mux2i_1 S to Y falling in the last slew interval reaches only about -48 mV at its largest load, so a drawn shift under 48 mV has no corner inside the axis, and mid-axis rising v_f is positive at every load.
     - The check picks the slew interval first and draws the shift from the span of -v_f that the interval holds. An arc with no such span names itself in the output.
     - ``CornerPoint.LiesWhereTheMarginIsMinusTheShift`` and ``CornerPoint.NoSpanOrNoSwitchingGroupIsNamed`` in ``tests/cpp/test_ramp_end.cpp``
   * - 24
     - A command wrote outside its named folders.
     - medium
     - ``jiwear devices`` with a kit file, ``--out`` and ``--work`` in a temporary folder, run from the repository root, replaced the tree's ``build/models/sky130hd/tt.lib.spice`` with a library made from a garbled kit.
     - Every command writes only under its flags' folders or their documented defaults, and a run's section-only library goes under its work folder.
     - ``WriteFolders.DevicesWithItsOwnKitOutAndWorkLeavesBuildAsItWas`` and ``WriteFolders.CharacteriseWithItsOwnKitOutAndWorkLeavesBuildAsItWas`` in ``tests/cpp/test_write_folders.cpp``; the check commands take ``--work``
   * - 25
     - Budget claims did not hold.
     - low
     - The fixed-list refit of nand3_2 took 1,078 s on 2 cores against 6 minutes. The six sky130 cells took 7,705 CPU-s of ngspice, at least 64 minutes on two cores, not the 49 to 57 minutes claimed for a full refit. A two-input NAND does not run the two-state, two-stage or three-state steps.
     - The fixed list is the cheapest cell that runs the core of the method, the claims are corrected, and the stage budgets are renewed from measured counts.
     - CI's stage times and transient counts
   * - 26
     - ``jiwear delay`` trusted a stale model, and exit statuses differed.
     - low
     - With a kit whose model files had changed, ``jiwear delay`` answered with no warning. An unknown cell exited 1 from ``delay`` and 2 from ``shifts``.
     - ``jiwear delay`` and ``jiwear liberty`` check each placed model's input digest once a run and refuse a stale model with the message of ``jiwear models``. A copy of the kit that changes only its limits file and aged corners is taken. An unknown cell, corner, pin or state is a usage error, exit 2, in every command.
     - ``AgedLibraries.StaleModelIsRefusedByDelayAndLiberty`` and ``CopyThatChangesMoreThanItsAgedCornersIsRefused`` in ``tests/cpp/test_aged_libraries.cpp``; ``EveryCommand/UnknownCell.IsAUsageErrorNamingTheCell`` in ``tests/cpp/test_command_line.cpp``; ``CalculatorTest.UnknownPinOrStateIsAUsageErrorInEveryCommand`` in ``tests/cpp/test_calculator.cpp``
   * - 27
     - Pin capacitance misstates the load of a net of many inputs.
     - high
     - OpenSTA on the tt sample against ngspice, buf_8 then o21ai_1 into 16 inv_1 inputs and 13.4 fF: +10.9% falling, −9.2% rising.
     - Stated in the README.
     - ``design:paths``
