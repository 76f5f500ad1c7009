..
   -------------------------------------------------------------------------------------------
   design_review.rst: the project's one table of review findings
   -------------------------------------------------------------------------------------------

Design review findings and what covers them
===========================================

1. Scope
--------

This table holds every finding of the shared design review (its first round, IDs O, L and B,
its second round, IDs R2, and its third round, IDs R3), the finding that building BIAS added
(O2a), the five cases of an earlier review of the first adder (C1 to C5), and a finding on
the documents (D1). Each row gives the failing case, its severity, the fix or the reason there
is none, and the test or run that covers it, or "open".

Severity is high where the case breaks a cell's function or its sign-off, medium where it
makes a reported figure wrong or a CI run fail, and low where it costs time or clarity only.
A row that is open also stands in ``signoff/pending`` unless it waits only on a part of the
library that is not built, whose own pending row then covers it.

2. Findings
-----------

The findings follow, in the order of the shared review and then the project's own.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - O1 = L1
     - With VBN on track 1 and rails at most 0.30 um wide, a source contact straddles the row
       edge and its Activ enters the abutted row: Act.b and Cnt.b fail in abutment.
     - high
     - Identical full-width tie strips under both rails in every cell, 0.30 um rails, and each
       source's Activ running under the bias track into its strip.
     - ``tests/test_template.py`` (rail width, M1.b to the track); ``tests/test_flip.py``
       (each cell holds only its frame's shapes, and BIAS its straps, within half a layer's
       spacing of the row edges; two bare frames in N/FS and FS/N at every site offset keep
       four nets apart); ``tests/test_edge_zone.py`` (the zone check, with a Metal1 box
       0.01 um into the zone); signoff ``abutment`` in ``make test`` for all six cells.
   * - O2 = L6
     - Each row's VBN and VBP are their own Metal1 tracks, so a block of two rows has the bias
       nets open between rows, and TAP and FILL added after the netlist are on no net.
     - high
     - BIAS carries edge-to-edge Metal2 straps on VBN and VBP; the block flow places one BIAS
       per row in one column and re-runs ``add_global_connection`` after TAP and filler.
     - ``tests/test_flip.py::test_stacked_bias_joins_rows``; in the block, signoff
       ``routed`` on rca8_all in ``make test`` (its LVS matches every device with VBN and VBP
       each one net over nine rows, the TAP and FILL pins on them).
   * - O2a
     - A BIAS over another shifted by two sites puts the VBP strap on the VBN strap.
     - high
     - Every BIAS of a block stands in one column.
     - ``tests/test_flip.py::test_bias_column_rule`` shows the short;
       ``blocks/rca8/placed.py`` checks the placed block in ``make block``, and
       ``tests/test_rca8_placed.py`` fails a copy with the first or the last row's BIAS moved
       by one site.
   * - O3
     - The block has no schematic, so it cannot be extracted or compared with ngspice.
     - high
     - ``rca8.py`` writes the block's CDL beside its Verilog.
     - ``tests/test_rca8.py`` reads both files back and compares their instances and nets.
       ``signoff run signoff/rca8.toml`` (in ``make test``) matches the routed block against
       this CDL in its ``lvs`` check and extracts it in ``pex``; the ripple bench runs on that
       extraction.
   * - O4 = L5 = B2
     - CI skipped most of its work, and the whole of it would run over the time limit.
     - medium
     - Characterisation outside CI behind a layout fingerprint; one block; a CI budget per
       step, measured as each step lands.
     - The README's CI table, measured on ``.ci/run``, the block's place and route included.
       Open for the steps not built (characterisation, the block's extraction and ripple
       bench, the STA comparison).
   * - O5
     - Router Metal2 on a device column closes the Metal2 tracks that a pin needs.
     - medium
     - Router Metal2 only on the template's Metal2 grid; each pin bar's Via1 columns cost
       more to the router; pin access is counted per pin.
     - ``tests/test_router.py``, ``tests/test_pinaccess.py``,
       ``tests/test_pinaccess_cells.py`` (every signal pin of every cell has two access
       columns, or is a listed miss).
   * - L2
     - At the slow corner the restore of the pass node takes tens of ns; a swing row read after
       settling would pass it.
     - high
     - The locked swing rows read S and CO 2 ns after each of the 56 input changes at both
       corners; the sizing runs at both corners on the extracted wiring with a margin case.
     - signoff ``spec:csink_full_swing`` after extraction at typ and slow;
       ``reports/sizing_FA_CSINK_X1.md`` (margin case at twice the SI and XR wiring); own rows
       ``csink_step_duration`` and ``csink_step_height``.
   * - L3
     - A BIAS fixture for every cell puts BIAS's current into every cell's leakage.
     - medium
     - Only the BBL-PT adders get the fixture, a BIAS powered from a copy of VDD; the swing
       bench gives each adder its own VDD source.
     - ``signoff/vosum.toml`` (the fixture on FA_CSINK_X1 and FA_CSRC_X1 alone);
       ``tests/test_static_current.py`` (the bench's current is the sink's, not BIAS's).
   * - L4
     - The router fault aimed at a cell with no Metal2, and the VBN fault aimed at a row that
       VBN does not reach, could be caught by nothing.
     - medium
     - Each fault names its target, and a test shows the target is the only path.
     - signoff ``faults`` (``swing_vbn_to_vss`` fails ``spec:csink_full_swing``,
       ``router_metal2_dropped`` fails ``lvs:FA_CSINK_X1``, ``bias_vbn_vbp_swapped``, which
       wires each diode's drain of BIAS to the other bias track, fails ``lvs:BIAS``);
       ``tests/test_fault_targets.py``, ``tests/test_bias_fault.py``,
       ``tests/test_fault_patches.py`` (every fault's patch applies without fuzz).
   * - B1
     - Characterising every side state at every grid point needs 13,000 to 23,000 runs
       (the reviewer's count, from run times measured in runs not kept).
     - medium
     - Side states searched at the grid's four corner points, then one sweep per arc.
     - ``vosum/char/run.py`` in ``make``: 879 transients at typ and 830 at slow for
       FA_CSINK_X1, 144 of each in the search. A state more than 2 % slower than the sum's
       pick at one search point is swept too, and each table point takes the slower, since
       the sum alone left S's rising tables 27 % fast at the grid's middle
       (``reports/char_check_FA_CSINK_X1.md``). ``tests/test_char.py`` (the picks in both
       orders); signoff ``arcs`` passes FA_CSINK_X1 at both corners.
   * - B3
     - A block listed as a library cell gets the logic check over every input vector.
     - medium
     - Blocks live in their own analog configuration, never in the library's.
     - rca8_all is the ``[routed]`` block of ``signoff/vosum.toml`` and no ``[[cell]]`` of
       it, so no logic check runs on it. Its own configuration is open.
   * - B4, B5
     - The first issues each held several issues' work.
     - low
     - One issue per line of the plan's order.
     - Nothing: it is a way of planning the work, which no test or run can cover.
   * - Smaller
     - XOR2_CPL_X1 had a complementary-pair rule but single-rail ports.
     - low
     - Its ports are A AN B BN.
     - open: the cell is not built.
   * - R2-1
     - With the pass network fed from CO, the CI to S delay at slow grows from 0.97 ns with
       2 fF on CO to 3.31 ns with 300 fF (the reviewer's schematic runs, not kept), and a
       Liberty table of S has no axis for CO's load.
     - high
     - A private carry inverter from X feeds the pass network (31 devices).
     - signoff ``spec:csink_s_co_load`` (bench ``benches/coload.sp``, at most 5 %, both
       corners, after extraction); ``tests/test_coload.py`` shows the bench fails the
       schematic whose pass network takes CO.
   * - R2-2
     - The ripple bench measures the faster of the two propagate states, so STA reads 36 %
       over ngspice although the model is right.
     - medium
     - The ripple bench runs both propagate states; STA is compared per edge with the slower.
     - ``benches/rca8_ripple.sp`` (A = 1, B = 0, then A = 0, B = 1, in one transient) in
       ``signoff run signoff/rca8.toml``; ``blocks/rca8/ripple.py`` (``make ripple``) sets
       OpenSTA beside the slower state; ``tests/test_rca8_ripple.py`` picks the slower state
       with unequal delays in both orders.
   * - R2-3
     - CI rebuilds the library several times and would rerun the room search.
     - medium
     - One make target per cell, faults rebuild their own cell, pytest reads ``build/``.
     - Each cell has its own make target (``make FA_CSINK_X1``) and is rebuilt only when its
       sources change; the three layout faults of FA_CSINK_X1 build with ``make FA_CSINK_X1``
       and the BIAS fault with ``make BIAS``; pytest reads
       the cells make wrote to ``build/cells/`` and fails on a stale one
       (``vosum/build.py``, ``load``). The off-grid check of ``tests/test_template.py``
       reads the record that make's build saved with each cell (``load_off_grid``) and
       builds nothing. The room search runs outside CI (``make place``), and
       ``tests/test_placement.py`` builds five fixed perturbations.
   * - R2-4
     - Characterisation needs about 10,100 runs, not 6,000.
     - low
     - The count is restated; the budget is set from one adder timed at both corners.
     - The six cells at both corners, 6,476 transients, took 741 s in the clean-clone CI run
       on 2 cores (about 0.23 s of a core a transient, sweeps inside one ngspice process that
       alters its sources). The twelve cells' projection is about 21 minutes on 2 cores, over
       the 18 of the budget: open (pending row ``plan:budget:characterisation``).
   * - C1
     - An unloaded S hides a restore that a load would slow.
     - high
     - S is an inverter output; the swing bench loads S and CO with 20 fF.
     - signoff ``spec:csink_full_swing``. The Liberty's ``max_capacitance`` of S and CO is
       the largest load of the grid at which every swept edge settles within 50 mV of its
       rail 2 ns after the fastest input starts: 108 and 64.8 fF at typ, 39 fF at slow
       (``tests/test_char.py``; a second simulation in ``reports/char_check_FA_CSINK_X1.md``).
   * - C2
     - A single-rail pass sum passes an input pin onto S.
     - high
     - The pass network passes the inner BN and a private carry onto SI; S is an inverter.
     - The CDL (``cells/FA_CSINK_X1/FA_CSINK_X1.cdl``). The STA case with INV_X1 driving the
       inputs is open (pending row ``plan:review:case2_sta_driven``). The ripple comparison
       (``make ripple``) drives each carry-in from the stage before it: FA_CSINK_X1 and
       FA_CSRC_X1 stay within 10 % of OpenSTA, and FA_CPL_X1, which takes CI and CIN on the
       sources of pass transistors, misses (pending rows ``sta:cpl:*``); ``benches/cpl_stage.py``
       (``reports/cpl_stage.md``) shows the driving stage's CON held near 0.2 V by the pass
       network's current while CIN falls, which the Liberty's ideal ramps leave out.
   * - C3
     - Eight vectors in count order leave 49 of the 56 changes of S untested.
     - medium
     - The swing bench walks an Euler tour of all 56 ordered changes.
     - ``benches/swing.py`` (the deck asserts 56 distinct changes);
       ``tests/test_swing_bench.py``.
   * - C4
     - A 50 % delay of S is taken below the restore step.
     - medium
     - S is an inverter output, and SI's step has rows of its own.
     - Own rows ``csink_step_duration`` and ``csink_step_height``. The STA check through a
       high-threshold receiver is open: the ripple comparison reads each S at 50 % of VDD
       only (pending row ``plan:review:case4_sta_restore``).
   * - C5
     - A Liberty fingerprint that ignores the BIAS fixture stays fresh when BIAS changes.
     - medium
     - CI characterises each adder again on its extracted netlist beside the extracted BIAS,
       so no fingerprint is kept.
     - ``make`` in ``.ci/run`` (``signoff extract`` of BIAS and the adder, then
       ``vosum/char``), and signoff ``rebuilt`` comparing the committed Liberty with it.
   * - R3-1
     - ``make`` wrote the committed LEF itself, so signoff's ``rebuilt`` compared a file with
       the copy just written over it, and a stale committed LEF could not fail.
     - high
     - ``make`` writes every view into ``build/`` only and ``make views`` copies them to their
       committed places; ``.ci/run`` fails when ``make`` changed a tracked file.
     - signoff ``rebuilt`` (every cell's LEF and the site LEF against their ``build/``
       copies) and the ``git diff`` step of ``.ci/run``. A clean clone whose committed
       ``cells/FILL/FILL.lef`` was made one site wider, committed, then built with ``make``,
       failed ``signoff run signoff/vosum.toml --only rebuilt`` on that file.
   * - R3-2
     - A layout change that leaves a datasheet or a Liberty file stale keeps CI green, since
       they have no rebuilt pair.
     - medium
     - Every committed view gets a ``[[rebuilt]]`` pair when it first lands.
     - The LEF, Verilog, Liberty and datasheet pairs in ``signoff/vosum.toml``; the Verilog
       models are generated from the CDL and the typical Liberty, and the datasheets from the
       committed CDL, LEF and Liberty (``tests/test_datasheet.py``).
   * - R3-3
     - A DC release criterion started from zero finds the released solution and passes a
       restorer that holds SI high from one vector into the next.
     - high
     - The criterion is read per transition from the previous vector's state, and a vector
       whose two starting states settle apart fails.
     - ``vosum/sizing.py`` reads the release from settled states: each input vector is
       started from each state that the restored nodes had in another vector, and starts that
       end more than 50 mV apart are a latch, which fails the point.
       ``tests/test_sizing.py::test_a_strong_pull_up_latches`` shows FA_CSINK_X1 with MP10 at
       0.15/0.13 latching in vectors 001, 010, 100 and 111 at the slow corner, and
       ``test_committed_sizes_release`` passes the committed sizes; the grids of FA_CSINK_X1
       and FA_CPL_X1 were run again on it and kept their chosen points.
   * - R3-4
     - The characterisation that the specification asks of CI was left out, and no budget held
       it.
     - medium
     - CI characterises into ``build/lib/`` and ``rebuilt`` compares the committed Liberty;
       the budget is set from one adder timed first.
     - ``make`` characterises all six cells into ``build/lib/`` and signoff ``rebuilt``
       compares the committed Liberty; ``liberty`` and ``arcs`` pass for all six at both
       corners. The budget's projection for the whole library is open (pending row
       ``plan:budget:characterisation``).
   * - R3-5
     - FA_CPL_X1 is a 30-device cascade, not the specification's 32-device adder, and a
       device-count test of 30 passes it without the miss written anywhere.
     - medium
     - The 32-device circuit stays a pending row until routing over the devices can wire it.
     - open: pending row ``plan:cell:FA_CPL_X1_32_devices``.
   * - D1
     - The README named no temperature range, yet FA_CSRC_X1 fails swing at ss, 1.08 V,
       -40 C; the pin-capacitance method said "over its edge".
     - medium
     - README sections 4 and 6 state both.
     - README text; no bench runs slow and cold.
