=====================
irna design review
=====================

1. Review table
===============

Findings DR1 to DR11 are those of the irna design review (section 1), made on the plan before
design work; the plan was fixed as each states. DR12 and DR13 came from runs of the built
method, and R6.1 to R6.3 from a second reading of the plan, and changed it in the same way.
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
     - Fault entries ``rip_criterion`` and ``width_at_90_percent`` must fail
       ``spec:playback_nor3_2_ratio``; ``tests/test_playback.py``.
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
     - Per-table indices, warm brackets, count limits, direct model includes. State
       screening and jobs sliced by pin are not built yet (a221oi_1 is pending).
     - Each job prints its points and transients; CI time on 2 cores in the closing note.
   * - DR4
     - Fault rebuilds inside signoff's fault check overrun CI.
     - high
     - One entry per fault; each build remakes only what its check reads (the writer faults
       rewrite the Liberty from stored results; the template faults recharacterise the low
       table of nor3_2 pin A; the netlist fault remakes nor3_2's NLDM).
     - ``signoff run signoff/irna-ci.toml``, check faults, under ``make test``.
   * - DR5
     - Pin capacitances written 25% low stay inside signoff's factor of 1.35, and nothing in
       CI times paths.
     - high
     - Whole timed paths run in CI as a signoff bench with spec rows. The second capacitance
       method is not built yet.
     - Bench ``paths``, rows ``paths_error`` and ``paths_count``; the capacitance method
       stands in ``signoff/pending`` as ``release1:capacitance``.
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
       netlist keys; irna is driven by the configuration it is given.
     - ``tests/test_config.py``; signoff's reference check reported the extracted nand4_1
       at 11.6% in run 20261219T221602Z-b249a6d-dirty, on the netlist irna had used.
   * - DR8
     - Trapezoid-indexed propagated tables may miss a coupled glitch's ROP by over 25 mV.
     - medium
     - Release 2 measures 20 stage cases first. Not built yet.
     - ``release2:propagated_noise`` in ``signoff/pending``.
   * - DR9
     - Yosys serves a stale converted Liberty after a rewrite at the same path.
     - medium
     - Each mapping run gets its own empty TMPDIR. Not built yet.
     - ``release1:mapping`` in ``signoff/pending``.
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
     - Playback; the property tests are not built yet (``release1:properties``).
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
     - Playback; ``irna characterise`` reports any probe left beyond the bound and leaves
       the cell out.
   * - DR13
     - Found by run. The extracted nand4_1 misses the kit reference: median 11.6% against
       10%, its falling delay and slew 15% to 17% slower than the kit's tables while its
       rising edges lie within 5%. The plain netlist is as slow at heavy loads, so the
       combined device models, not the extraction or the method, give the weaker
       four-high pull-down.
     - high
     - None in the method. nand4_1 is left out of the library and stands in
       ``signoff/pending`` with its measured error; its playback rows and the nand4_1
       length fault of the requirements wait for it, and the same fault on nor3_2 stands in.
     - ``signoff run signoff/irna-ci.toml``, check reference, in run
       20261219T221602Z-b249a6d-dirty.
   * - R6.1
     - A table that refinement knows to be out of bound is still written, and six random
       playback points can miss the known fault.
     - high
     - A probe still beyond the full playback bound when refinement stops leaves the cell out
       of the library. Playback plays back, in every low and high table, the steepest
       interval of each load interval (the rail edge at every load) and 12 more points, at
       least half of them in intervals whose corners spread wider than the bound. With six
       random points the width fault of DR1 moved the high table of nor3_2 pin A by 3.2
       bounds and still passed (worst ratio 0.89); with the edge points it fails at 2.31.
     - ``irna/flow.py`` (``misses_of``); ``tests/test_playback.py`` (point drawer); fault
       entry ``nor3_2_width_at_90_percent``.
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
     - xnor2_1 joins the CI sample when it is built; ``make lib`` runs ``signoff run
       signoff/irna.toml`` whole. Not built yet for xnor2_1.
     - ``irna:liberty:sky130_fd_sc_hd__xnor2_1/tt/present`` in ``signoff/pending``.
