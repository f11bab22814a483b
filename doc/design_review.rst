=====================
irna design review
=====================

1. Review table
===============

Findings DR1 to DR11 are those of the irna design review (section 1), made on the plan before
design work; the plan was fixed as each states. DR12 and DR13 came from runs of the built
method, and R6.1 to R6.3 from a second reading of the plan, and changed it in the same way.
R8.1 to R8.4 came from the review of the first landing, R3.1 to R3.4 from the runs that
added inv_1, nand2_1 and buf_1 and the second checks, and R4.1 to R4.8 from the runs that
added a221oi_1, mux2i_1, xnor2_1 and clkinv_8. S1 to S14 are the findings of the
Release 2 review and of its prototype runs (irna design review, sections 3 to 5); of their
parts, the stage, its reference cases, the replay, the lumped check, the sweeps and the
prediction of the single-stage cells are built.
T1 to T5 are the findings of the review of table granularity,
per-edge capacitance, SDF and specify (irna design review, section 6), and R15.1 to R15.3
came from the runs that wrote buf_1, mux2i_1 and xnor2_1 with tables left out alone.
R9.1 to R9.3 came from the runs that built the coupled stage and its reference cases,
and R10.1 to R10.7 from the runs and tests that chose and built the receiver model.
U1 to U5 are the findings of the review of the fourth revision (irna design review,
section 8), and R22.1 to R22.6 came from the fourth review of landed work and from the
repairs that followed it. R29.1 came from a whole path timed outside the paths bench.
The table gives each failing case, its severity, the fix (or the reason for none) and the
test or run that covers it. A row whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Playback that shares the characteriser's stimulus and criterion moves with a planted
       fault (the 90% width patch, the RIP patch), and a bench that finds no table prints
       ``points = 0`` and passes.
     - high
     - Playback has its own deck and code, measures the applied 50% width on v(pin), takes
       VIL and VIH from its own secant-gain search and bisects arithmetically. The spec rows
       bound ``points`` from below.
     - Fault entries ``inv_1_rip_criterion`` and ``inv_1_width_at_90_percent`` must fail
       ``spec:playback_inv_1_ratio`` and ``spec:playback_inv_1_unlisted`` (T1);
       ``tests/test_playback.py``.
   * - DR2
     - An aborted transient prints "Timestep too small" and "aborted", leaves v(Y) one point
       long, a false pass, and still reaches the closing marker.
     - high
     - Every result line carries t_end, which must reach the stop time; the abort words are
       rejected anywhere in a line; each plot is destroyed; nothing failed is cached.
     - ``tests/test_spice.py``: a deck in ``tests/cases`` whose second transient aborts must
       raise and leave the cache empty.
   * - DR3
     - Refinement and a221oi_1 on one core break the budgets.
     - high
     - Per-table indices, warm brackets, count limits, direct model includes, state
       screening on the 3 x 3 grid, jobs sliced by pin and noise kind and run longest first
       (by points and transistors). The screen kept every state of a221oi_1, mux2i_1 and
       xnor2_1 (R4.1), so a pin's further states are checked by one transient below the lead
       state's height and bisected only where they fail there. The 10-minute goal for the
       whole library on 8 cores is not met (``reports/budget.md``, section 4).
     - ``irna jobs`` prints each job's points and transients, estimated for the base grid and
       spent in the last run; whole-library runs on 8 and 2 cores in ``reports/budget.md``
       and ``reports/library.md``;
       ``tests/test_screen.py``, ``tests/test_states.py``.
   * - DR4
     - Fault rebuilds inside signoff's fault check overrun CI.
     - high
     - One entry per fault; each build remakes only what its check reads (the writer faults
       rewrite the Liberty from stored results; the RIP fault recharacterises the low table
       of inv_1, the width fault its high table; the netlist fault remakes the NLDM of
       nor3_2 pin B). On inv_1 the width fault moves the high table by 4.8 bounds and
       refinement leaves that table out; since tables are left out alone, the playback
       bench counts it as neither written nor listed (T1), so the fault went back from
       nor3_2 to inv_1.
     - ``signoff run signoff/irna-ci.toml``, check faults, under ``make test``, which prints
       each fault build's time; moves in ``reports/faults.md``.
   * - DR5
     - Pin capacitances written 25% low stay inside signoff's factor of 1.35, and nothing in
       CI times paths.
     - high
     - Whole timed paths, mapping and the second capacitance method run in CI as signoff
       benches with spec rows, and the table properties as a step of ``make test``.
     - Benches ``paths``, ``mapping`` and ``capacitance_CELL``; fault entry
       ``inv_1_capacitance_three_quarters`` (every capacitance written at 0.75) must fail
       ``spec:capacitance_inv_1_rise``.
   * - DR6
     - A W axis scaled at mid load never reaches the delay at heavy loads.
     - medium
     - W runs from 0.1 x t_d(C_min) to 5 x t_d(C_max), at least 3 points a decade, and the
       run length follows the load.
     - ``tests/test_grids.py``: t_d of 20 ps and 0.8 ns gives W from 2 ps to 4 ns.
   * - DR7
     - irna and signoff characterised and checked different netlists with different options.
     - medium
     - Options live once in ``signoff/irna.common.toml``; each configuration states its
       netlist keys; irna is driven by the configuration it is given. signoff's own trtol
       and abstol follow irna's line in its decks and win there (R8.1).
     - ``tests/test_config.py``; signoff's reference check reported the extracted nand4_1
       at 11.6% in run 20261220T035054Z-f15cecf of ``make left-out``, on the netlist irna had
       used.
   * - DR8
     - Trapezoid-indexed propagated tables may miss a coupled glitch's ROP by over 25 mV.
     - medium
     - Release 2 measures 20 stage cases a kind first, with pairs of equal RIP height and
       50% width but different shape. The cases are built; the propagated tables are not.
     - Spec rows ``stage_CELL_pairs``; ``release2:propagated_noise`` in ``signoff/pending``.
   * - DR9
     - Yosys serves a stale converted Liberty after a rewrite at the same path.
     - medium
     - Each mapping run gets its own short, empty TMPDIR.
     - ``tests/test_mapping.py``: a Liberty rewritten at one path without the inverter must
       fail to map; with a shared TMPDIR it mapped with the inverter of the earlier file.
   * - DR10
     - ``.lib sky130.lib.spice tt`` costs 5.75 s a session.
     - low
     - Decks include the section's files directly (``irna/kit.py``).
     - Every deck; the cache key covers each file the model files include in turn
       (``tests/test_spice.py``).
   * - DR11
     - ROP compared with Vout at the unity-gain point trips on capacitive feedthrough.
     - high
     - ROP is compared with the pin's DC threshold as the next stage would see it.
     - Playback; ``irna/prove/properties.py`` under ``make test``, ``reports/findings.md``.
   * - DR12
     - Found by run. Near the inertial delay H rises almost vertically: on nand4_1 pin D at
       47 fF, H is rail at 523 ps and 1.61 V at 552 ps. The rail edge crosses the table
       diagonally, and the planned refinement (probe at each cell centre, 8 points an axis,
       2 rounds) left probes at up to 2.05 times the playback bound; with 24 points an axis
       and 4 rounds still 1.13.
     - high
     - Rail tests (one transient at H = vdd) find the edge W*(C) on every base column by
       bisection; both axes then take a geometric band aligned to the edge, so that band
       cells have the edge through opposite corners, and a short tail of widths follows
       the widest edge.
     - Playback; ``irna characterise`` reports any probe left beyond the bound, leaves that
       table out and prints its pending row.
   * - DR13
     - Found by run. The extracted nand4_1 misses the kit reference: median 11.6% against
       10%, its falling delay and slew 14% to 18% slower than the kit's tables at every
       load while its rising edges lie within 6%, and irna's tables lie within 0.14 of the
       allowed error of signoff's direct runs. On the kit's netlist the falling edges are
       19% fast at the lightest load and 14% to 16% slow at the heaviest, where the cell's
       own parasitics matter least, so the combined device models give a weaker four-high
       pull-down than the kit's tables assume.
     - high
     - None in the method. nand4_1 is left out of the library and stands in
       ``signoff/pending`` with its measured error; its playback rows and the nand4_1
       length fault of the requirements wait for it, and the same fault on nor3_2 stands in.
     - ``make left-out``, runs 20261220T035054Z-f15cecf (extraction) and
       20261220T040025Z-f15cecf (kit's netlist), ``reports/left-out.md``.
   * - R6.1
     - A table that refinement knows to be out of bound is still written, and six random
       playback points can miss the known fault.
     - high
     - A probe still beyond the full playback bound when refinement stops leaves that table
       out of the library, named in ``signoff/pending`` (T1). Playback plays back, in every low and high table, the steepest
       interval of each load interval (the rail edge at every load) and 12 more points, at
       least half of them in intervals whose corners spread wider than the bound. With six
       random points the width fault of DR1 moved the high table of nor3_2 pin A by 3.2
       bounds and still passed (worst ratio 0.89); with the edge points it fails at 2.31.
     - ``irna/flow.py`` (``table_misses``, ``for_library``); ``tests/test_playback.py``
       (point drawer); ``tests/test_left_out_tables.py``; fault entry
       ``inv_1_width_at_90_percent``.
   * - R6.2
     - Two coupled glitches of equal height and 50% width but different shape give output
       dips about 100 mV apart, so one table entry cannot predict both within 25 mV.
     - high
     - Release 2 adds a shape axis (aggressor ramp over victim time constant) and includes
       such pairs in its 20 trial cases. Not built yet.
     - ``release2:propagated_noise`` in ``signoff/pending``.
   * - R6.3
     - No CI cell has a pin with two sensitising states, so a broken side-state loop passes
       CI; no step runs the whole-library sign-off.
     - medium
     - xnor2_1 joins the CI sample, with its noise tables on pin B (two sensitising states
       and a non-unate arc) and its NLDM arcs on both pins; ``make lib`` runs ``signoff run
       signoff/irna.toml`` whole.
     - ``signoff/irna-ci.toml`` (``noise_pins``); benches ``playback_xnor2_1`` and
       ``paths`` (``non_unate_arcs`` at least 2) of CI.
   * - R8.1
     - ``signoff/irna.common.toml`` said that signoff appends irna's options after its own.
       In signoff's decks irna's ``.option`` line comes first and signoff's own
       (``trtol=0.15``, ``abstol=1.8e-09``) follows, and the later option wins, so signoff
       judges at its own trtol while irna characterises at trtol 7. The plan's section on
       runs and cache states the same claim.
     - medium
     - The comment is corrected. irna's decks bound the time step directly, and the
       difference is measured at one NLDM grid point and one immunity point of nor3_2 pin A
       with both option lines.
     - ``tests/test_options.py`` fails past a tenth of the bound; ``reports/options.md``.
   * - R8.2
     - The left-out figure of nand4_1 quoted a run of an uncommitted tree, and
       characterisation skips every cell that ``signoff/pending`` leaves out, so nothing
       could measure it again.
     - medium
     - ``make left-out`` characterises the left-out cells in folders of their own under
       ``build/left-out`` (extracted and plain netlist for an extracted cell) and has
       signoff judge them; the pending rows quote its run.
     - ``reports/left-out.md``.
   * - R8.3
     - A job ran 10 minutes on 2 cores and printed nothing until it ended.
     - low
     - Each finished part of a job prints a line with its points done and their total, and
       the grid of a noise job each tenth.
     - ``tests/test_progress.py``.
   * - R8.4
     - ``.ci/run`` took 2324 s on 2 cores with nor3_2 alone, too much for the cells and
       Release 2 still to come.
     - high
     - With no table, grid, bound or fault changed: a noise job for each kind, so that two
       workers share a pin evenly; a failing transient stops at its first time point past
       the threshold; the longest fault build starts first; the pull-down fault remakes
       only the pin whose device it lengthens.
     - ``reports/budget.md``: 1602 s on 2 cores against about 2390 s before, and the
       written library equal to the one made before the change but for its run line.
   * - R3.1
     - Found by run. ABC's Liberty reader stopped with signal 11 (Yosys reports status B) on
       the written library, whose delay template had no indices while each table gave its
       own, and with indices it stopped on a table whose size differed from its template's.
       ABC's default script also stops on a library without a buffer cell.
     - high
     - One delay template for each table size, indexed like its first table. The mapping
       script uses ABC's area mapper (``strash; dch; amap``), which maps without a buffer.
     - ``tests/test_liberty.py`` (a template for each size); bench ``mapping``.
   * - R3.2
     - Found by run. buf_1's low table has a vertical wall at the rail edge: past the edge
       W*(C), H falls from 1.8 V to about 1.3 V within a few percent of W, because the first
       stage switches fully at any height above about 1.3 V and the failure then depends on
       W alone. A bilinear cell through which the wall runs misses at points on the far
       side, at any grid size.
     - high
     - None in the table form as built. The table alone is left out and stands in
       ``signoff/pending`` with its measured error; buf_1's other tables and arcs are
       written (T1). ``reports/wall.md`` gives the fall in numbers at 51.67 fF (R15.3). The buf_1 low job run alone with other constants (commit c4a3d18)
       left probes at 1.88 of the bound with band steps of 5% (a 98 x 85 table), and at
       2.09 with 4 refinement rounds and 24 added points an axis.
     - Run 20261220T055554Z-ae0860b: a probe at 2.49 of the playback bound (W 423.6 ps, C 51.67 fF).
   * - R3.3
     - Found by run. The second capacitance method, t_50 / (R ln 2), weighs the first half of
       the pin's swing only. On a falling input the cell switches after the 50% point, so the
       Miller charge is not seen and every pin measured 17% to 22% below the charge over the
       swing, which irna wrote for both edges. On a rising input the result depends on
       R: a prototype of the deck gave 3.90 fF at 20 kOhm and 4.83 fF at 100 kOhm on nor3_2
       pin C, whose written value was 4.11 fF.
     - medium
     - Replaced (T4): rise and fall capacitance are the charge of each input edge (irna,
       section 3), and the second method reads the same charge by an integrator in its own
       deck. The t_50 method was dropped.
     - Benches ``capacitance_CELL``; ``tests/test_capacitance.py``.
   * - R3.4
     - Found by run. At loads from 22 fF up, the widest entry of every low and high table of
       nor3_2, inv_1 and nand2_1 lies 15 mV to 150 mV above H_dc although W_max >= 5 x t_d(C),
       so the documents' claim does not hold there. Near the threshold the cell's net output
       current is small, and a heavy load reaches VIL or VIH only slowly.
     - low
     - None; the properties report each such entry as a finding, which does not fail CI.
     - ``reports/findings.md``: 166 findings, all of this rule, in run
       20261220T063302Z-71618aa of ``.ci/run`` on 2 cores.
   * - R4.1
     - Found by run. The screen keeps a state within twice the playback bound of the least at
       some screen point. The states of a221oi_1 (3 on pins A1 to B2, 9 on C1), mux2i_1 and
       xnor2_1 lie closer than that (their DC immunity heights within 10 mV), so every state
       was kept in every job, and bisecting each state on the full grid cost a221oi_1 pin C1
       about 9 times a single state.
     - high
     - On every point after the screen, the lead state, least at the nearest point resolved
       so far, is bisected; every other kept state runs one transient 1 mV below the lead's
       height (at vdd where the lead is rail) and is bisected only where it fails there. The
       least height over states is then that of a bisection of every state, within the
       1 mV resolution: every state passed at the check height and the lead failed at its
       own. Transients per state and point on the low and high jobs of mux2i_1 and xnor2_1:
       4.75 to 5.6 with each state bisected (run 20261220T083120Z-c2be57e-dirty: commit c2be57e with the
       new cells' rows taken out of ``signoff/pending``), 3.2 to 6.6
       with a lead fixed per pin, the state least at the most screen points (run
       20261220T090853Z-64a6427; more than bisecting both states on xnor2_1, whose states take
       turns as the least), and 3.2 to 4.3 with the nearest point's least state (run
       20261220T094406Z-c22dac5).
     - ``tests/test_states.py`` (both orders, a state just inside and just past the check,
       a rail lead, a lead without a result); ``tests/test_bisection.py`` (check points on
       the deck); transients per job in ``reports/library.md``.
   * - R4.2
     - Found by run. On mux2i_1 pin S the least height over states turns from state A00A11
       (1.2 V) to state A01A10 (0.87 V) between 839 ps and 1.03 ns at the greatest loads,
       where A01A10 turns rail; the band followed only the edge where every state is rail, at
       narrower W, and a probe missed by 1.61 bounds (run 20261220T090853Z-64a6427).
     - high
     - None kept. Bands along each state's own rail edge as well (run
       20261220T094406Z-c22dac5) brought pin S's low table within the bound, but left its
       high table at 1.16 bounds and cost 60% to 80% more points on every pin of mux2i_1 and
       xnor2_1. mux2i_1 is left out with its measured error.
     - ``signoff/pending``.
   * - R4.3
     - Found by run. A warm bracket of 4 mV widened upward six times reaches only 0.5 V above
       its guess, and a point past the rail edge of one state of mux2i_1 pin S became an
       error (run 20261220T083120Z-c2be57e-dirty, W 839 ps, C 69.7 fF).
     - high
     - The sixth upward widening goes to vdd, the first bracket's upper end, so the point
       ends rail or converges.
     - ``tests/test_bisection.py``: the sixth upward widening reaches the supply, a seventh
       downward one is an error.
   * - R4.4
     - Found by run. With a step limit of exactly one 200th of the run, a settled transient of
       a221oi_1 (pin C1, high, W 84.8 ps, C 3.21 fF, H 1.78326 V, state A11A20B10B21)
       reached its stop time with a last step of 1e-23 s, and ngspice aborted it with
       "Timestep too small" at time = tstop. The parser rejected the session, as it must.
     - high
     - The limit is the run over 200.5 (and over 1000.5 in the NLDM deck); the same session
       block ran through. The abort reproduced with that block alone at 200 and not at
       200.5.
     - ``tests/test_bisection.py`` (no whole number of steps); the session's deck was run
       with ngspice outside irna, with the limit edited, and is not committed.
   * - R4.5
     - Found by run. clkinv_8 at 0.5 fF fails at 0.828 V for W from 1.2 to 5.5 ns, 5.5 mV
       below its H_dc of 0.8335 V, so the first bracket's floor of H_dc - 5 mV failed and
       those points were errors.
     - high
     - The bracket may widen down to 1 mV in every noise kind. On nand2_1, whose points
       never needed it, the low jobs took 1% more transients (16,859 against 16,649 on pin
       A).
     - Run 20261220T090853Z-64a6427, clkinv_8 written.
   * - R4.6
     - Found by run. xnor2_1 pin A (low) has the wall of R3.2 at the rail edge where every
       state is rail: past it, state B1's height falls from 1.8 V to 1.37 V within one 5% step
       of W at 62.5 fF, and a probe misses by 1.19 bounds (run 20261220T090853Z-64a6427).
     - high
     - None in the table form as built; the table alone is left out with its measured
       error, and xnor2_1's other tables and arcs are written (T1).
     - ``signoff/pending``.
   * - R4.7
     - Found by run. Jobs ran longest first by base points, but a transient of clkinv_8 (20
       transistors) took 37 ms against 12 ms for nand2_1 (4), so clkinv_8's two noise jobs,
       938 s and 800 s, started late and ended the 8-core run at 1946 s.
     - medium
     - Jobs are ordered by base points times transistors plus 4.
     - ``tests/test_progress.py``; the job order of the 8-core run in ``reports/library.md``.
   * - R4.8
     - Found by run. The path check ran each stage in its pin's first sensitising state, but
       the tables hold the slowest state at each point, as signoff requires of a table
       without ``when``. Through a221oi_1, whose pull-up is weaker with one parallel pfet off,
       OpenSTA's path delays lay up to 50% above the chain's (run 20261220T090853Z-64a6427,
       14 of 24 delays beyond 10%).
     - high
     - Each pin with several states runs in the state that is slowest in one-stage ngspice
       runs at the check's slews and loads (the delay sum over both edges). The same library
       then gave a worst path error of 6.77%.
     - ``tests/test_paths.py`` (the slowest pick in both orders, a tie, a garbled sum); bench
       ``paths``.
   * - S1
     - A Miller capacitance taken as the whole gate charge comes out near the pin
       capacitance, and one value serves both edges.
     - high
     - The coupling seen from the output is tabulated over both voltages (S7), as a
       capacitance table dq/dv of each segment over its own variables.
     - Spec rows ``stage_CELL_predict`` (worst error over every reference case);
       ``tests/test_prediction.py`` (a Miller ramp against Cm / (Css + C)).
   * - S2
     - The kit's 29-point dc_current axis puts 148 mV between linear and cubic
       interpolation near VIL.
     - high
     - Currents are measured at 5 to 20 mV and a point is kept where interpolation
       between the kept neighbours misses a measured point by more than 2 mV times the
       segment's conductance to its nodes plus 1 nA.
     - ``tests/test_receiver.py`` (keep_points just over and under its allowance); spec
       rows ``stage_CELL_predict``.
   * - S3
     - mux2i_1 S and xnor2_1 A and B reach Y directly in one state and through an internal
       net in another.
     - high
     - Each pin and state is classified from the netlist: an arc whose channel-connected
       group holds a device gated by an internal node is two-stage.
     - ``tests/test_receiver.py`` (classification); the two-stage arcs stand in
       ``release2:stage`` and ``release2:receiver_models`` until the chained form.
   * - S4
     - Three Release 2 faults cannot fail the stage bound, and propagated noise has no proof.
     - high
     - A propagated-noise playback, and the five faults mapped to Release 2 parts.
     - Faults ``inv_1_stage_rip_criterion``, ``inv_1_prediction_load_pf_as_ff`` and
       ``nor3_2_pull_down_long_receiver`` fail ``stage_CELL_predict``; the swapped tables and
       the 90% width reach no Release 2 part and stay with their Release 1 entries. The
       propagated-noise playback is not built yet: ``release2:propagated_noise``.
   * - S5
     - SDF and specify checks that compare the SDF with itself pass a capacitance fault.
     - high
     - Each value is compared with the Liberty read back and one arc with ngspice.
     - Not built yet: ``release2:sdf`` and ``release2:specify``.
   * - S6
     - Four victim drives where the sweeps need five, and no budget for fault rebuilds.
     - low
     - inv_6 is added and the budget rows recounted.
     - The stage benches sweep the victim drive over inv_1, _2, _4, _6 and _8
       (``tests/cases/stages.toml``); the budget rows on 2 cores stand in
       ``reports/budget.md`` section 8.
   * - S7
     - The one-node CCS-noise model misses ROP by up to 431 mV above VIL.
     - high
     - The one-node form with constant capacitances is not the predictor.
     - The segment form with voltage-dependent tables met every CI case within 6.2 mV
       (R10.1).
   * - S8
     - A table indexed by RIP height and 50% width misses by up to 1278 mV, a two-parameter
       shape family by up to 56 mV.
     - high
     - The prediction integrates a receiver model over the simulated RIP waveform.
     - Spec rows ``stage_CELL_replay`` and ``stage_CELL_replay_over`` hold the receiver
       alone, driven by each saved RIP, to 1 mV of ROP_direct (R9.1), and
       ``stage_CELL_predict`` holds the model over the same waveform to 25 mV.
   * - S9
     - The kit's ccsnoise data differ from the combined models by 14% to 23% in median.
     - high
     - The kit's data are compared and reported, never used as a bound.
     - Not built yet: the later corners.
   * - S10
     - The high kind of a pin at the top of a pfet stack starts with the stack nodes cut
       off, which a one-node model cannot follow.
     - high
     - The model is chosen by runs on both kinds; every internal node of the group is a
       state.
     - Spec rows ``stage_CELL_predict`` on both kinds (nor3_2 A high kind within 3.5 mV,
       R10.1).
   * - S11
     - The one-node margin was measured at 63% of the failure level.
     - high
     - At least two reference cases per kind within 0.8 to 1.2 of the failure ROP, loads
       down to 0.5 fF.
     - Spec rows ``stage_CELL_near_flip`` and ``stage_CELL_loads`` on the cases of
       ``tests/cases/stages.toml``; ``stage_CELL_predict`` over those cases.
   * - S12
     - A missed stage case written as a pending row fails CI, and the fallback form had no
       budget.
     - high
     - An arc whose model misses is left out of the model file and listed with its error.
     - Spec rows ``stage_CELL_models_unlisted`` and ``_models_listed_written``;
       ``tests/test_receivers_file.py`` (a listed model is left out of the file).
   * - S13
     - Plain charge sharing overestimates RIP by 1.45 to 3 times.
     - medium
     - A closed form with the victim driver's holding resistance plus half the wire's and
       the aggressor's own edge, within a factor of 1.2, chosen on fast-aggressor cases
       (R9.3).
     - Spec rows ``stage_CELL_lumped``, ``_lumped_doubled`` and ``_lumped_halved``;
       ``tests/test_stage.py`` compares the closed form with an ngspice run of the lumped
       circuit.
   * - S14
     - Model tables over the full axes add about 1 MB of Liberty per pin and state.
     - medium
     - Internal-node axes narrowed to the node's DC reach plus 0.4 V, written to a
       companion file beside the main library.
     - The companion file of CI measured 28 MB (R10.2, R10.7).
   * - T1
     - With tables left out alone, the 90% width patch leaves inv_1's high table out and the
       patched copy's pending list has no row for it, so playback replays the other tables
       and the fault passes; a writer that drops two of nand2_1's eight tables passes the
       same way.
     - high
     - The playback bench compares the tables that a cell must have (each input pin, or
       each configured noise pin, in four kinds) with those written and those listed in
       ``signoff/pending``, in both directions, and prints ``unlisted`` and
       ``listed_written``, each held to 0; its points floor is six times the tables it
       found written (``points_short`` held to 0). A cell whose every table is listed
       passes with no points. The writer takes a table or its written reason, never
       neither.
     - ``tests/test_left_out_tables.py``; spec rows ``playback_CELL_unlisted`` and
       ``playback_CELL_listed_written``; fault entry ``inv_1_width_at_90_percent`` must fail
       ``spec:playback_inv_1_unlisted``.
   * - T2
     - An Icarus check whose SDF and specify values are equal cannot see a failed
       annotation.
     - high
     - Each instance's load is chosen so that its SDF value differs from its specify
       block's own by more than 1 ps, and every ``SDF WARNING`` or ``SDF ERROR`` line
       fails. Not built yet: it belongs to the SDF and specify step.
     - ``release2:sdf`` and ``release2:specify`` in ``signoff/pending``.
   * - T3
     - xnor2_1 and buf_1 in the CI sample take Release 1's part of CI to about 46 minutes
       on 2 cores, and Release 2 past 60.
     - high
     - The CI sample characterises xnor2_1's noise tables on pin B alone and nand2_1's on
       pin A alone (``noise_pins``), buf_1 leaves it (the whole library carries it), and the
       width fault builds inv_1's high table instead of nor3_2's. Release 1's part of CI is held to 34 minutes on 2
       cores.
     - ``.ci/run`` on 2 cores, ``reports/budget.md`` section 6.
   * - T4
     - The kit's rise and fall capacitance differ by 7.9% on inv_1 A, 5.4% on nand2_1 A and
       4.1% on xnor2_1 B, so a 10% level check cannot see a swapped edge there; irna wrote
       one number twice, the charge over a settled swing.
     - medium
     - rise_capacitance and fall_capacitance are the charge of each input edge up to the
       output's delay threshold over the voltage moved (irna, section 3). The second method
       reads the same charge through an integrator in its own deck and is held to 10% on
       each level and to half of its own split rise / fall - 1 in the split.
       The swap test runs on xnor2_1 B, the CI pin with the smallest split.
     - ``tests/test_capacitance.py``; spec rows ``capacitance_CELL_split``; fault entry
       ``xnor2_1_capacitance_swapped_edges`` must fail ``spec:capacitance_xnor2_1_split``.
   * - T5
     - The wall pins were said to be served by a receiver model that cannot represent them.
     - medium
     - No file says that they are served. Their low tables stand in ``signoff/pending`` as
       unserved, with their measured error, until a chained model is proved on stage cases
       across the wall.
     - ``signoff/pending`` rows ``left_out:noise:irna/...``; README, section 3.
   * - R15.1
     - Found by run. With xnor2_1 and mux2i_1 written, each non-unate pin had one timing
       group whose tables held the slowest of its states for each output edge, which for
       the other edge sense is the other state. OpenSTA timed the chains through xnor2_1 up
       to 20.7% slower than ngspice (noise run 20261220T160427Z-4d1f732-dirty, NLDM run
       20261220T161717Z-4d1f732-dirty, buf_1, inv_1, mux2i_1 and xnor2_1 alone).
     - high
     - A non-unate pin is written as one timing group for each sense, each with the slowest
       state of that sense, as the kit writes such pins. With the side pins tied, OpenSTA
       times the group that the state allows. The noise tables stay in the first group.
       The same chains then agreed within 7.48% (NLDM run 20261220T162952Z-4d1f732-dirty).
     - ``tests/test_non_unate.py`` (OpenSTA picks the group of the tied state); bench
       ``paths`` with ``non_unate_arcs``.
   * - R15.2
     - Found by run. signoff refused a pending row under a configuration's name with a check
       of its own (``irna:noise:...``), since such a key must name one of signoff's checks.
     - low
     - A left-out table stands under ``left_out:noise:NAME/CELL/PIN/KIND``, which signoff
       leaves to the project and the playback bench reads.
     - ``tests/test_left_out_tables.py``.
   * - R15.3
     - Found by run. On buf_1 pin A at 51.67 fF the fall of H past the rail edge is curved,
       not a step: W* is 423.1 ps, H is 1.31 V at 1.05 W* and 1.02 V at 1.185 W*, where it
       first changes by less than 5 mV per 0.5% of W. A 10% band cell that starts at W*
       misses at its centre by 2.41 bounds and a 5% cell by 1.00, while 2% and 1% cells stay
       within 0.21, and cells past the wall miss almost as much as the cell on it.
     - medium
     - None in this change: no probe, grid, round count or bound was changed. Finer band
       steps along the wall were not tried on a whole table, so no file says that no table
       can hold the wall.
     - ``python -m irna.studies.wall``, ``reports/wall.md``.
   * - R9.1
     - Found by run. The replay gap stayed far above the 0.05 mV that the plan's study
       found. At irna's own tolerance (reltol 1e-3) it reached 0.85 mV on clkinv_8 with
       steps of 2 ps and 0.69 mV with 1 ps (case high_above_a, ROP_direct 1474 mV), and on
       two cases of nor3_2 it stayed between 0.20 and 0.40 mV from 1 ps down to 0.25 ps, so
       the step was not the cause. With reltol 1e-4 the same cases gave 0.03 to 0.05 mV
       (nor3_2) and 0.17 mV (clkinv_8) at 1 ps, and ROP_direct itself moved by up to 0.5 mV.
     - medium
     - The stage and replay decks set reltol 1e-4 over irna's line and run with steps of
       at most 1 ps, which cost about as much as 1e-3 had, so that a gap near 1 mV would
       point at the saving or probing.
     - Spec rows ``stage_CELL_replay``, whose worst gap was 0.064 to 0.173 mV over the five
       cells in library run 20261220T210016Z-086df46; ``reports/stage-reference.md`` gives
       each case's gap.
   * - R9.2
     - Found by run. The low kind's aggressor rises through inv_4's pfets, which slow under
       a large Cc whatever the input slew (its own 20% to 80% time ran from 160 to 340 ps
       on inv_1's low cases), so a fast-aggressor partner cannot match a slow-aggressor
       case near the threshold; at 2 ps clkinv_8's low pair_a matched in height and width
       but its rise shares differed by 0.198 against the 0.2 that a pair needs.
     - low
     - The low kind's pairs lie at 0.25 to 0.3 of the threshold height, and a third low pair
       was added, so that a pair that misses stays in the set and is reported. In library
       run 20261220T210016Z-086df46 (1 ps, reltol 1e-4) that pair's shares differ by 0.201,
       on the edge, and every other pair of the five cells by 0.26 to 0.41.
     - Spec rows ``stage_CELL_pairs``; ``reports/stage-reference.md``.
   * - R9.3
     - Found by run. On the low cases of inv_1 (victim wire 1 kOhm, a trial at 2 ps steps
       and reltol 1e-3) the closed form with R
       equal to the driver's holding resistance alone read 0.71 to 0.94 of the direct RIP
       with drive 1, and R_hold plus the whole wire 1.00 to 1.15; plain charge sharing read
       about twice the direct RIP. R_hold plus half the wire read 0.87 to 1.07 with drive 1
       and 0.74 to 0.88 with drives 2 to 8, whose holding resistance is smaller than the
       wire's.
     - medium
     - The lumped case is a drive-1 case and the factor 1.2, which Cc doubled (ratios about
       0.72) and halved (about 1.6) both leave.
     - Spec rows ``stage_CELL_lumped*``: in library run 20261220T210016Z-086df46 the ratio
       was 1.031 to 1.061 over the five cells, 0.724 to 0.754 with Cc doubled and 1.590 to
       1.613 with Cc halved; ``reports/stage-reference.md`` section on the second
       calculation.
   * - R10.1
     - Found by run. The segment form (every internal node of the output's channel-connected
       group a state, each segment's currents and capacitances tabulated over its own
       variables) was tried on the saved RIP waveforms of CI run 20261220T230318Z-ff3a5ce
       against each case's ROP_direct, with all tables at the finest steps below: worst
       3.3 mV on nor3_2 A, 1.5 mV on B, 2.6 mV on C, 3.0 mV on inv_1 A and on nand2_1 A and
       1.8 mV on nand2_1 B, both kinds. The one-node form of the plan (the whole group as one
       segment between Y and the rails, its internal nodes left free in the ``dc`` and ``ac``
       sweeps) was built by a trial script outside the project on the same tables' steps and
       run on nor3_2's stage cases of the same build: pin A met 25 mV on 8 of 10 low cases
       (worst +94.4 mV) and 5 of 9 high cases (worst +498.6 mV, one case driven below the
       axes), pin B on 8 of 8 low (18.8 mV) and 6 of 8 high (+142.3 mV), pin C on all 12
       (7.4 mV).
     - high
     - The segment form is the model of every single-stage arc; the two-stage arcs wait for
       the chained form.
     - Spec rows ``stage_CELL_predict``; ``reports/budget.md`` section 9.
   * - R10.2
     - Found by run. A segment that the pin gates between two internal nodes has
       three-variable tables, and a table's grid is a product of its axes, so a point kept
       for one region is kept across the table. With every axis from -0.2 to 2.0 V the CI
       file reached 98 MB. Node axes of three-variable currents at 40 mV moved nand2_1 A's
       worst case from 3.0 to 15.4 mV; the same step on their capacitances moved it to
       6.2 mV (high_above_a), over all 31 of its cases.
     - medium
     - Internal-node axes cover the node's DC values over the pin and output axes plus a
       margin, and only the capacitances of three-variable segments take 100 mV node steps.
       The CI file is 43 MB, read by liberty-parser in about 14 s. Storing only the current
       into one end of a segment between two internal nodes would bring it to 25 MB, and
       moved no settled prediction by more than 0.02 mV, but without the current that leaves
       by the bulk the rest point of nor3_2 A and B in the high kind, where the stack nodes
       rest cut off at 0.52 and 0.50 V on their leakage, did not settle; it is not in use.
     - Not closed: the keep rule of R10.7 brought the CI file to 28 MB, which is left as
       measured; axes fitted to each table's own region would shrink it further.
   * - R10.3
     - Found by run. With a 0.2 V margin on the DC reach, nand2_1 B's stack node left its
       axis by 1.6 mV in case low_across_c, carried past its DC values by the coupling from
       the pin.
     - medium
     - The margin is 0.4 V; a trajectory that leaves an axis is an error of the case.
     - Spec rows ``stage_CELL_predict_failed`` and ``_predict_cases``.
   * - R10.4
     - Found by test. Radau stepping up to 50 sample intervals skipped a 5 ps input edge and
       tried points far past the tables on steps it then rejected, which stopped the
       prediction with an axis error; at rtol 1e-6 and two-sample steps a ramp of 0.5 V
       through a Miller capacitance gave 0.15% less than the closed form. Two-sample steps
       over the whole 4.3 ns at rtol 1e-8 took about 9 s of one core a case.
     - medium
     - Steps of at most two samples where the input bends (a 50-sample window strays from
       its chord by 1 mV or more) and 50 elsewhere, at rtol 1e-7 and atol 10 nV; about 1 to
       2 s a case.
     - ``tests/test_prediction.py`` (short edge, glitch near the axis end, Miller ramp).
   * - R10.5
     - Found by run. The current tables met a one-line ``op`` within 0.003 of the bound at
       stored grid points, but interpolated between them they missed 0.1% or 1 nA by 3.5
       (inv_1), 3.6 (nand2_1), 3.8 (clkinv_8), 16.1 (a221oi_1) and 17.2 (nor3_2) times near
       threshold (whole-library run at commit 031af1c; worst nor3_2 B's middle pfet at vin
       0.69 V, 582 nA against 565 nA), where the keep rule allows 2 mV times the segment's
       conductance plus 1 nA. On ramps, capacitance steps where a node meets the other
       terminal or a bulk rail made a first run read 36% off, so ramp points keep 40 mV
       from both.
     - medium
     - The gate is the grid point; the off-grid figure is printed as a stretch row and stands
       as a listed miss. A capacitance table on which no lattice point passes the ramp rules
       is printed and counted (``capacitance_unchecked``): 3 tables of a221oi_1, 1 of
       nand2_1 and 6 of nor3_2 in the same run, all on stack nodes whose axes lie near a
       rail; every kind still has at least four points.
     - Spec rows ``receiver_CELL_current_grid``, ``_current`` (stretch), ``_capacitance``
       and ``_capacitance_points``; ``tests/test_receiver_check.py``.
   * - R10.6
     - Found by run. With the load taken in pF as fF, one inv_1 case drove Y past its axis
       and the stage bench stopped, so the fault's run gave signoff no figure and the fault
       entry failed although the prediction was broken (CI run of commit 56f6a4e).
     - medium
     - A case whose prediction stops is counted as failed, listed on stderr and written as
       ``failed`` in the case table; the bench goes on with the other cases.
     - Spec rows ``stage_CELL_predict_failed``; ``tests/test_prediction.py``; fault
       ``inv_1_prediction_load_pf_as_ff``.
   * - R10.7
     - Found by test. The keep rule judged each axis by the worst miss over its slab before
       the other axes were refined, so a table exactly linear in the pin voltage kept every
       point of that axis when its node axis was curved.
     - medium
     - Each axis is refined alone first, the other axes at every measured point, against its
       share of the allowance, and then all together until every measured point is met. The
       CI file fell from 43 MB to 28 MB.
     - ``tests/test_receiver.py`` (an exactly interpolating axis keeps its starting points).
   * - U1
     - A fault copy has its own root, so the include paths in a stage deck differ from the
       clean run's, no cache entry matches, and every stage and replay transient runs again;
       an entry would also lack the waveform files that replay and prediction read.
     - high
     - The cache key takes the include paths out of the deck text and of each included file
       and hashes each file's content in turn; an entry holds every file its session wrote,
       and a hit puts them back in the run folder. The stage bench keeps its sessions in the
       project's ``build/cache`` and prints its sessions run and cache hits.
     - ``tests/test_spice.py`` (a stage-like deck moved with its files to another root hits
       and gets its waveform back; a changed included file misses; paths alone keep the
       key); ``tests/test_stage.py`` (a whole inverter stage bench at a second root runs no
       session); the fault logs of the CI run in ``reports/budget.md``, section 10.
   * - U2
     - The CI budget row's parts came from another run than its total, and the stated levers
       leave CI at about 71 minutes under load once Release 2 grows.
     - high
     - Each row of ``reports/budget.md``, section 10, gives the run it was read from. The
       parts were measured on 2 cores before and after the levers with five other cores busy,
       and after them on an idle machine; the run before them meant as idle had other jobs
       beside it and is given as such.
     - ``reports/budget.md``, section 10.
   * - U3
     - Stage cases on pins whose noise tables CI does not characterise have no table to judge
       against, which is either an error on every landing or a silent pass.
     - high
     - Not built yet. The table verdict with its "no table" count is Release 2 step 5.
     - Not covered yet; ``signoff/pending`` rows ``release2:fault_nor3_2_high_low_swapped``
       and ``release2:fault_width_at_90_percent`` stand until that verdict reads the tables.
   * - U4
     - A bracket of the neighbour's height plus and minus 1 mV is twice the resolution, so a
       written height may lie up to 2 mV from the true one.
     - medium
     - The bracket is the guess plus and minus half a resolution, and the written value is
       its upper end, so a point settled there lies within 1 mV of H as a bisected one does.
       The guess extrapolates the bracket middles of the two wider neighbours with the
       curvature of the column before; past the bracket the search widens from 1 mV. A probe
       runs only at the ends of its window of half the bound.
     - ``tests/test_bisection.py`` (a bracket that holds and one that fails on each side,
       guesses from unequal neighbours in falling and rising order and from the column
       before, probe windows inside and past each end); ``tests/test_window.py``;
       ``tests/test_states.py``; the job comparisons of ``reports/budget.md``, section 10.
   * - U5
     - Halving the core-seconds of run ec94409 still leaves the whole library over its
       10-minute target on 8 cores, and the longest job is one pin and kind.
     - medium
     - Slicing by load columns was not built (``reports/budget.md``, section 10, gives the
       longest job and the total after the levers).
     - Not covered yet.
   * - R22.1
     - Found by planted changes. Nine guards could be removed with their tests still passing:
       the stop checks of a stage run, of a replay and of the holding resistance, the
       prediction's span and rest point checks, the keep rule's share of the allowance per
       axis, the 5 mV settled-output floor, the greatest load (the only test had equal
       loads), the least over the two kinds of ``near_flip`` and ``pairs``, and the
       companion reader's time-out.
     - high
     - A short test for each, with a case just past each limit and unequal values in both
       orders where a least or greatest is picked.
     - ``tests/test_stage_guards.py``, ``tests/test_prediction.py``,
       ``tests/test_receiver.py``, ``tests/test_companion.py``.
   * - R22.2
     - Found by review. Tests that need ngspice or sta skipped when the tool was absent, so
       the suite stayed green on a machine without them.
     - medium
     - Such a test fails with the tool's name (``require`` in ``tests/conftest.py``).
     - The tests of ``tests/test_stage.py``, ``test_playback.py``, ``test_receiver_check.py``
       and ``test_non_unate.py`` that run a tool.
   * - R22.3
     - Found by review. Four ngspice runners (the characteriser's, the receiver tables', the
       benches', which dropped ``noaskquit``, and the whole-path check's), three Jinja
       environments, three readers of ``signoff/pending`` and two state names that disagreed:
       a stage case table wrote ``-`` for inv_1's empty state, which its own case file reader
       refused.
     - medium
     - One runner in ``irna/spice.py``, one environment in ``irna/templates.py``, one reader
       in ``irna/pending.py`` and one state name in ``irna/cell.py``; the stage analysis and
       the receiver model in packages of their own, the benches' shared code in
       ``irna/prove/bench.py``.
     - ``tests/test_state_names.py``, ``tests/test_spice.py``; the CI sample characterised
       before and after gave equal Liberty and receiver model files apart from their run
       lines.
   * - R22.4
     - Found while merging the readers. Playback's own reader failed on any ``left_out`` row
       whose check was not ``noise``, so the first ``left_out:receiver`` row would have
       stopped every playback bench.
     - medium
     - The one reader checks the shape of ``left_out`` rows of both checks, and each bench
       takes the rows of its own check.
     - ``tests/test_left_out_tables.py``, ``tests/test_prediction.py``.
   * - R22.5
     - Found by test. ``pytest.approx`` adds an absolute tolerance of 1e-12, so comparisons
       of values in farads or seconds passed whatever the value below a picofarad or a
       picosecond (a greatest-load test accepted the first load in place of the greatest).
     - medium
     - Such comparisons give ``abs=0`` with a relative tolerance.
     - The comparisons in farads and seconds of ten test files, ``tests/test_stage.py``
       among them.
   * - R22.6
     - Found by probe. The stage bench took a non-finite end or stop time, a case reported
       twice or not run, and a drive with two hold lines, and a cell missing from the
       Liberty gave a bare ``KeyError``; the rest point's difference step left the tables at
       the top of a node's span and raised ``OutsideAxes``.
     - medium
     - Each is an error naming its input; the difference step turns back at the top of the
       span.
     - ``tests/test_stage_guards.py``, ``tests/test_prediction.py``.
   * - R29.1
     - inv_1 driving four clkinv_8 inputs: OpenSTA 14.7% slower than ngspice (30 ps, 0.5 fF).
     - high
     - Pin capacitance counts charge until the cell's output crosses 50%, on a 1.5 ns ramp.
     - Path ``slow_node`` (``signoff/paths.toml``); ``tests/test_pin_capacitance.py``.
