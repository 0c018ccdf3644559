.. ------------------------------------------------------------------
.. design_review.rst    The project's answers to the plan's review
.. ------------------------------------------------------------------

==================================
tokring_nclp design review table
==================================

1. Findings
===========

The review of the architecture raised twelve findings, R1 to R12, before any
design work. The table below gives, for each, the failing case in short, its
severity, the fix that the project carries or the reason for none, and the test
or run that shows the fix works. Where that test comes with a later part of the
order of work, the row says so, and signoff/pending holds a row for the part.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocking
     - nclp_regd_1 was used only in an ngspice bench, so no routed block held
       it and the ``routed`` check fails its item.
     - nclp_demo carries a soft ring with a token rank of nclp_regd_1 and a
       spacer rank of nclp_reg_1.
     - ``signoff run``, check routed, one item per row cell. Comes with
       nclp_demo (step 3, pending ``nclp:routed`` and ``plan:block:nclp_demo``)
       and the registers (step 5, ``plan:cell:nclp_regd_1``).
   * - R2
     - blocking
     - The macro's Metal4 supply stripes run in the same direction as
       TopMetal1 and meet no platform grid, so VDD of the macro is open.
     - nclp_demo has its own PDN script with Metal5 straps across the
       macro's Metal4 stripes, joined to TopMetal1.
     - ``signoff run``, check routed (LVS of nclp_demo). Comes with step 8,
       pending ``plan:block:nclp_demo_macro``.
   * - R3
     - blocking
     - ring3 as first planned cost about 31 minutes of wall time on two
       cores.
     - One transient per corner, RST pulsed once for each start pattern,
       three measured cycles each, and one sine run of at most ten cycles.
     - CI wall time on two cores, recorded in the datasheet. Comes with step
       10, pending ``plan:bench:ring3``.
   * - R4
     - blocking
     - The logic check on nclp_add4 draws 300 vectors of 6 ns a corner, about
       12 minutes of one core a corner.
     - nclp_add4 gets a ``vectors`` list of about 40 legal steps, and the
       weight-swap fault narrows its check to nclp_th34w2_1.
     - ``signoff run`` time of check logic, recorded. Comes with step 6,
       pending ``plan:macro:nclp_add4``.
   * - R5
     - serious
     - The ring's token rank drove DATA into stage 1 from power-up, so gates
       with hysteresis started in undefined hold states and bit 0 showed an
       illegal pair.
     - A spacer-reset rank sits between the token rank and stage 1, and ring3
       prints the first sum after each release and the count of illegal pairs.
     - ring3 rows at both corners. Comes with step 10, pending
       ``plan:bench:ring3``.
   * - R6
     - serious
     - A cut hold0 PMOS is never seen, because leakage holds ZN at the held
       level. A cut hold1 NMOS flips Y only after microseconds.
     - The planted fault cuts the hold1 NMOS of nclp_th23_1, the hold bench
       holds each state for 20 us, and the hold0 cut is a written blind spot.
     - ``signoff run``, check faults: the fault entry hold1_cut_th23 (a patch,
       tests/faults/hold1_cut_th23.patch) fails spec row hold, with Y at the
       other rail 4 us to 5 us into each Y = 1 hold state at the slow corner.
   * - R7
     - serious
     - signoff counts a failed fault build as no catch, and a full build
       stops in the characteriser or reruns the router.
     - Each fault rebuilds only what its patch touches and never runs the
       characteriser or the router.
     - ``signoff run``, check faults. The cell faults hold1_cut_th23 and
       weight_swap_th34w2 rebuild only their cell's netlist and GDS
       (``make -o .venv/ready`` with those two targets), and both are caught.
   * - R8
     - serious
     - The comparison rows were stretch rows, and the kit-gate versions sat in
       a configuration that CI does not run.
     - kitref_th22 and kitref_th23 are blocks in nclp.toml, and each figure
       has a binding row with wide real bounds.
     - Spec rows of bench compare. Comes with step 11, pending
       ``plan:bench:compare``.
   * - R9
     - serious
     - Characterisation was over its budget: 0.263 s a point and 73 arc and
       side-state combinations.
     - One transient gives both arcs of an input, the slowest side state is
       chosen at two grid points, arcs are counted from the statetables, and
       the budget uses 0.3 s a point.
     - Core-seconds per point and per leaf, recorded in the datasheet's
       budget section for the five leaves of step 4.
   * - R10
     - serious
     - The platform's macro halo of 40 um makes the 37.8 um macro need
       117.8 um, more than a 100 um core.
     - The macro has a fixed position or a halo of a few microns.
     - nclp_demo through OpenROAD-flow-scripts in CI. Comes with step 8,
       pending ``plan:block:nclp_demo_macro``.
   * - R11
     - serious
     - Readers that merge GDS files add shapes to cells of the same name, so
       shared PCell subcells would corrupt one leaf with another's devices.
     - Every leaf is drawn by klayout.db into one flat cell named after it.
       No kit PCell is used.
     - Now: the LEF writer refuses a GDS whose cell has subcells
       (tests/test_lef.py), and ``signoff run`` checks lvs on nclp_th22_1.
       The merged macro and block come with steps 6 and 8.
   * - R12
     - minor
     - The writers wrote straight to the committed paths, so ``rebuilt``
       compared each file with itself.
     - The LEF writer writes build/lef/, ``make views`` copies to lef/, and
       ``[[rebuilt]]`` pairs the two.
     - Now: ``signoff run``, check rebuilt, and the fault entry
       ``stale_lef`` (a script, tests/faults/stale_lef.py), which edits the
       committed LEF and must fail check rebuilt. The Liberty and Verilog
       views are paired the same way.
