Design review
=============

Each review of the plan or of landed work is one table below. A row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part that carries the fix is not built yet, the row says so and names the ``signoff/pending`` row that holds it.

Severity: **high** means a wrong delay or a wrong verdict would reach a user, **medium** a check or budget that would not hold, **low** a gap in the record.

First review of the plan
------------------------

Eleven findings, read from the plan against the kit files and ``signoff help`` (Design review of the Jetcor plan).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - sky130 inv_1 extracted with other Magic options than signoff's C-only extraction: every arc misses by more than 5%
     - high
     - our extraction is compared with ``signoff extract``: same devices and sizes, every net within 1%; mended until it matches
     - ``tests/netlist.test``, ``netlist-dr1-*`` on all seven sky130 cells; ``netlist-compare-over`` shows a net 1.02% off is reported
   * - DR-2
     - adder path through xor2_1 A to X on its negative arc: write_path_spice holds B at 0, X moves the wrong way and the stage's measure fails
     - high
     - side inputs set again from the arc's ``when`` or its slowest state, and the deck's edges checked before it runs
     - ``tests/pathdeck.test`` on a sky130 deck whose xor2 stage needs A at 1, ``tests/timing.test``, ``stage-1``, ``edge-1`` and ``edge-2``; every path deck of ``make paths`` in ``make test``
   * - DR-3
     - CI rebuilds inv_1 and nor3_1 only, so the merged library holds two cells and ``[[rebuilt]]`` fails
     - high
     - every Liberty is written from committed model files, the sample's from fresh runs, and ``[[rebuilt]]`` compares ``lib/`` with the merged typical libraries
     - ``make test``: ``make sample`` characterises inv_1 and nor3_1 of both kits afresh, ``make lib-from-models`` writes the other five cells from ``models/``, and signoff's ``rebuilt`` compares the two
   * - DR-4
     - bisection and direct runs share the charge reader, so a 1000 times slip of Q still brackets
     - high
     - both bracket ends simulated first; the direct deck integrates its strike current against a charge converted apart; a bare-capacitor anchor
     - ``tests/qcrit.test``, ``parse-2``, ``parse-3`` (bracket ends), ``direct-deck-1``, ``direct-deck-2``, ``direct-4``, ``anchor-1`` to ``anchor-3``; ``make qcrit`` in ``make test`` (the anchor and every path's delivered charge); signoff ``faults``, entry ``q_read_as_pc`` on both kits
   * - DR-5
     - sg13g2_inv_8's tables run to 2.4 pF and the template to 0.3 pF, so heavy loads would be extrapolated 8 times
     - high
     - grids read from each cell's own tables at each corner
     - ``tests/libhead.test``, ``libhead-grid-sg13g2-inv8`` and ``libhead-grid-sky130-ss``; in ``models/`` the written grid of sg13g2_inv_8 starts from the kit's 2.4 pF grid, and every sky130 cell at ss_100C_1v60 from slews to 5 ns
   * - DR-6
     - sky130 ff_n40C_1v95 (probe median 23.6%) passes the held-out check and is merged and committed
     - high
     - a corner whose median misses, read from signoff's report, is left out and listed with its median
     - ``make corners`` in ``make test``: signoff's reference check over every corner's library, and a failure where the configuration or the pending list disagrees with it; ``tests/corners.test``, ``corners-1`` (medians just inside and just past the bound) to ``corners-13``
   * - DR-7
     - the inv_8 patch had no netlist to edit and no rebuild; the nand2 sense patch changed no value
     - medium
     - the inv_8 patch edits the netlist build and its build characterises inv_8 again at the typical corner; the nand2 fault is held to signoff's arcs and to the timed paths
     - signoff ``faults``, entries ``inv8_length_doubled`` on both kits, and ``nand2_positive_unate_on_paths``, which fails the chain's timed path by value
   * - DR-8
     - write_path_spice drives the path input with a PWL, so the path end crosses at Q = 0 and every bisection fails
     - high
     - the strike deck holds the input at a DC level and watches the end for a move off its resting rail
     - ``tests/qcrit.test``, ``deck-1``, ``deck-2``, ``judge-3``, ``parse-8`` (a stage output off its rail at t = 0); the bisection sessions of ``make qcrit``, where no path end crosses at the bracket's bottom of 0.01 fC
   * - DR-9
     - mux2_1 at ss_100C_1v60 in one serial session per cell: 21 to 80 minutes in one process
     - medium
     - sessions per arc and corner, windows from neighbouring points, refinement only where the surface bends; longest first
     - ``jetcor/cli.tcl rules`` gives every arc its own make rules and lists them longest first by estimated cost in ``SESSION_ORDER``; ``tests/order.test``, ``order-1`` to ``order-7``; the wall time of all 42 cell-corners in ``reports/*.md``
   * - DR-10
     - the tau patch touches every table, so its build would characterise 21 cell-corners again
     - medium
     - writer faults build from the committed model files; the inv_8 fault characterises one cell at one corner
     - the ``build`` of each ``[[fault]]``: ``make lib-from-models SAMPLE_TYPES=`` for writer faults, ``make fault-inv8`` for inv_8 alone at its kit's typical corner
   * - DR-11
     - an ss session of about 6,000 runs holds about 6 GB of vectors; eight sessions exceed 24 GiB
     - medium
     - each run prints its measurements and frees its vectors; only measured nodes are saved; sessions capped by the job count
     - ``tests/method.test``, ``deck-1``; ``make -j`` with the core count

Second review of the plan
-------------------------

Three cases, each run as the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - CI never runs the critical-charge gate on the unpatched paths, so a miss lands unseen
     - high
     - CI runs the bisection and both direct runs on the typical paths of both kits and fails on a miss or a missing result
     - ``make qcrit`` in ``make test``: every typical path of adder4 and chain on both kits at both levels, and ``qcrit_summary`` fails on a path without a result or one its direct runs missed; ``tests/qcrit.test``, ``collect-1``
   * - 2
     - one non_unate group for xor2 A to X: a probe at sky130 tt_025C_1v80, fastest slew, 6.2 fF, gave an output fall of 69.5 ps on the negative arc and 164.6 ps on the positive one, and one group would time the negative arc at 164.6 ps
     - high
     - one unconditional group per related pin and sense, each the slowest state of its own sense, never non_unate
     - ``tests/method.test``, ``liberty-5``; signoff ``arcs`` on xor2_1 and mux2_1 of both kits in ``make test``
   * - 3
     - critical charge found for one resting state only: sky130 inv_1, 5 fF, eq (1) with tau_a 200 ps and tau_b 50 ps, upset at 40 to 45 fC with the input at 0 and 80 to 100 fC with it at 1
     - high
     - bisection and direct runs with the launching pin at 0 and at 1, the smaller kept
     - ``tests/qcrit.test``, ``least-1`` to ``least-3``, ``parse-1``; ``make qcrit``, where the two levels of sky130 adder4 path 3 need 51.8 fC and 105.8 fC

Review of the first cells
-------------------------

Four findings on the landed inv_1 and nand2_1 of both kits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1-1
     - this file held findings without their failing case or severity, and the second review as prose
     - low
     - every review is one table with these columns
     - this file
   * - R1-2
     - ``jetcor/jetcor.tcl`` sourced a part only where its file existed and named a part ``table`` that did not exist, so a lost file loaded silently
     - medium
     - a missing part fails ``package require jetcor``, naming the file; ``table`` now holds the interpolation code
     - ``tests/heldout.test``, ``package-1`` on a copy with ``grid.tcl`` removed, and ``package-2`` on the tree
   * - R1-3
     - random off-grid points of the committed sg13g2 typical library: output rise of sg13g2_inv_1 and sg13g2_nand2_1 10 to 15% under ngspice at 2 to 4 fF and 0.27 to 1.8 ns, inside the kit grid's first load interval (1 to 23.4 fF)
     - high
     - refinement with held-out points; inserted points halve an interval on a log scale (``doc/method.md``)
     - ``tests/cases/first_load_interval.csv``, run by ``make cases`` in ``make test`` against the library just written; result in ``reports/sg13g2_stdcell.md``
   * - R1-4
     - the seven-cell issue still asked for non_unate on xor2 and mux2 S, against the second review's case 2
     - medium
     - the writer keeps one group per sense, and the kit reports say so
     - second review, case 2

Findings while building the seven cells
---------------------------------------

Found by our own tests and runs, and by reading signoff's items, while the seven cells went in.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B-1
     - sg13g2_mux2_1 A0 to X with S and A1 at 0, output fall slew at 18.6 ps and 4.84 fF: our run gave 39.56 ps and signoff's 41.69 ps. Both edges ran in one tran, so the node that floats between the A1 and S pull-up devices started the falling edge charged by the rising one
     - high
     - each input edge is its own tran from the operating point of its initial level (``doc/method.md``); the same point then gave 41.57 ps
     - ``tests/method.test``, ``deck-1`` and ``deck-1a``; signoff ``arcs`` on mux2_1 in ``make test``
   * - B-2
     - sg13g2_inv_8, whose first kit load interval runs from 1 fF to 187.2 fF: two rounds of one inserted point each left the worst held-out point 6.27% under ngspice
     - high
     - an interval is split into as many parts as its estimate asks for, on a log scale, within two rounds and six indices per axis
     - ``tests/heldout.test``, ``refine-5a`` and ``refine-5b``; the held-out points of every committed model in ``make heldout``
   * - B-3
     - ``jetcor::model::value`` divided a load by the input capacitance as integers where both were written without a point, so a hand model at 1 fF and 2 fF gave h = 0
     - medium
     - the division is done in floating point
     - ``tests/heldout.test``, ``heldout-2``
   * - B-4
     - the planted fault ``tau_ns_as_ps`` reaches our held-out gate, which shares the writer's tables, before signoff: every cell misses and none is written, so the fault's build failed and signoff counted no catch
     - low
     - the fault is now caught by ``make heldout``, an own check, with the words it prints; the gate is kept on the written tables
     - signoff ``faults``, entry ``tau_ns_as_ps``

Findings while building the corners
-----------------------------------

Found by the run of all 42 cell-corners, by our own tests and by reading the histograms' inputs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C-1
     - sg13g2_mux2_1 at fast_1p32V_m40C after two rounds of refinement: A0 to X rise transition at 2022 ps and 8.47 fF, table 66.51 ps against 71.61 ps in ngspice (-7.13%, 1.43 of the bound), inside the kit grid's first load interval, where the second difference of three grid values cannot see the bend
     - high
     - a repair round splits the slew and load intervals of every held-out miss and runs the held-out points of the repaired grid (``doc/method.md``); the cell's worst point came to -2.88% (0.58)
     - ``tests/heldout.test``, ``repair-1`` to ``repair-7``; the held-out points of every committed model in ``make heldout``
   * - C-2
     - a held-out delay near 0 ps, such as sky130 inv_1 fall at 1257 ps and 0.78 fF (table 2.91 ps, ngspice 3.88 ps), is -24.9% off and inside the bound of 2 ps, so a histogram in percent puts such points among the misses
     - low
     - the histograms of held-out points and of signoff's arcs items bin the signed error as a share of the bound of 5% or 2 ps; only the kit comparison stays in percent
     - ``tests/histogram.test``, ``histogram-11a`` to ``histogram-11c``
   * - C-3
     - the playback of a model agrees with its written table wherever no segment knot lies inside a load interval, and the fit puts knots at training loads only, so playback finds no error between loads that the table does not also have
     - low
     - none in the method: playback still reads the model file alone, without the Liberty writer and its unit conversion, and differs from the table on a model with a knot inside an interval
     - ``tests/heldout.test``, ``playback-1`` (36.667 ps against the table's 37.778 ps on a hand model bent inside an interval) and ``playback-2``
   * - C-4
     - the corner decision run and ``make signoff`` both write ``build/signoff/LIBRARY/``, so a report read after the decision run alone finds no arcs items
     - low
     - ``make corners`` copies its report.json and reference tables to ``build/corners/LIBRARY/``, runs before ``make signoff`` in ``make test``, and the report reads each from its own folder
     - ``make test`` step order; ``tests/report.test``

Findings while building the timed paths
---------------------------------------

Found by the probe before the work, by our runs of ``make paths`` and by our tests.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P-1
     - ``abc -liberty`` with its default script crashes in ``&nf`` on both libraries, which hold no buffer cell
     - high
     - the mapping script runs the default steps with the classic ``map`` in place of ``&nf``
     - ``tests/mapping.test``, ``mapping-1``; the mapping of both designs in ``make paths``
   * - P-2
     - ``write_path_spice`` joins pins with 1e-4 ohm resistors, and the PSP models of sg13g2 then fail their operating point on every path deck
     - high
     - the wrapper makes each wire 1 ohm, which moves a delay by femtoseconds
     - ``tests/pathdeck.test``; every sg13g2 path deck of ``make paths``
   * - P-3
     - sg13g2 fast_1p32V_m40C, adder4 b[0] to cout: sta's arrival 622.4 ps against 555.4 ps in ngspice (+12.06%). OpenSTA has no path-based analysis and takes at each pin the worst slew of any arc into it, here the 329 ps ramp of a port on a side input
     - high
     - none in the method: our tables along the path's own slews give +4.77%. The corner is left out of the written library while the gate misses, and stands in ``signoff/pending`` with its graph-based and both path-based figures (CP-1)
     - ``make paths`` of 2026-12-20; ``tests/timing.test``, ``path-based-1``; the path-based columns of the paths table in ``reports/*.md`` (review CP-1)
   * - P-4
     - ``write_sdf`` gives the two B to X arcs of xor2 one IOPATH each without a condition, and after ``read_sdf`` both carry the same rise value, so the sky130 adder's sum[1] path moves by +5%
     - low
     - none: the SDF is read back for its warnings and annotation count only, and we never time from it
     - ``tests/paths.test``, the SDF tests; ``make paths``
   * - P-5
     - a stage driving a real gate runs up to 15% faster than the same arc into a capacitor of the gate's Liberty capacitance (sg13g2 nand2_1 fall, 70.2 ps in the path against 81.9 ps alone)
     - low
     - none: the histogram of path stages against ``report_dcalc`` shows it, and the path gate holds
     - ``tests/pathdeck.test``, the single-cell run of stage 5, which drives one gate and agrees within 2.6%
   * - P-6
     - off-path load gates keep ``write_path_spice``'s 0 on their other inputs; with 1 on two of them, a sg13g2 adder path grew from 563 ps to 578 ps (+2.7%)
     - medium
     - the other inputs of every load gate take the levels that the mapped netlist gives under the first input vector that sensitises the path (``doc/method.md``). Against the decks with every such pin at 0, the ngspice delay of each adder path grew by 0.00% to 2.62% (sg13g2 slow_1p08V_125C path 6, 1286.6 ps to 1320.3 ps), and the chains, whose load gates are none, did not move. At the left-out sg13g2 fast_1p32V_m40C the worst path went from +11.84% to +10.05% and still misses
     - ``tests/logic.test``, ``logic-levels-hand`` (path 5's load gates worked out by hand) and ``logic-levels-undecided``; ``tests/pathdeck.test``, ``pathdeck-load-*``; every path deck of ``make paths`` in ``make test``
   * - P-7
     - the project's CI on 410c21e failed in ``make paths``: two sky130 chain designs extracted inv_8 at once into one folder, and one of them found its netlist deleted by the other
     - medium
     - magic writes into a folder of its own process and the side file carries the process id, and ``make`` builds every netlist once before the path designs start
     - ``tests/netlist.test``, ``netlist-others-files`` (fails on the code before the fix) and ``netlist-twice-at-once``; ``.ci/run`` on a clean clone

Review of the corners and timed paths
-------------------------------------

Four findings on the landed corners and timed paths, and the five survivors of a random fault draw. For the draw, twelve single-line changes taken at random from ``jetcor/*.tcl`` were each applied to a copy and run against the tcltest suite alone, and five survived. Each survivor's test below was run on a copy with its change and fails there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CP-1
     - the path-based figure came from our own recomputation alone, so nothing showed what sta itself gives once the slew merging is taken away (P-3)
     - medium
     - each path is timed again in a fresh sta with every other input arc of its stages disabled, and ``report_dcalc`` of every stage runs under it. sg13g2 typ_1p20V_25C adder4 path 5 (b[0] to cout) gives 853.76 ps in sta and in our recomputation, against 896.93 ps graph-based. The gate stays on the graph-based arrival, and the sg13g2 fast corner stays listed with all three figures
     - ``tests/timing.test``, ``path-based-2`` (the two path-based figures within 0.1 ps); the paths table and the second form of histogram (d) in ``reports/*.md``
   * - CP-2
     - off-path load gates at ``write_path_spice``'s 0 (P-6)
     - medium
     - the design's levels under a sensitising vector, as in P-6
     - as in P-6
   * - CP-3
     - signoff compares pin capacitance only within a factor of 1.35, and a stage into a real gate ran 15% faster than into a capacitor of the gate's Liberty capacitance (P-5)
     - low
     - none in the method: a study measures the delay-matched capacitance of every input pin at the typical corners of both kits (``doc/method.md``). It lies under the written capacitance on every pin edge but sky130 xor2_1 B rise (+4.4%), by 24% and 27% on average on sg13g2 rise and fall, and 18 of sg13g2's 30 pin edges have a written capacitance more than 1.35 times it. The study has no pass mark, and the timed paths, which load each stage with real gates, stay the check on what it does to a delay
     - ``make pincap`` in ``make test``, whose nand2_1 A rise check runs the matched capacitor in a fresh ngspice (+0.021% on sky130, +0.047% on sg13g2); ``tests/pincap.test``; the table in ``reports/*.md``
   * - CP-4
     - ``jetcor/liberty.tcl``, the fall capacitance read from ``rise``: every fall_capacitance written with the rise value, which signoff's factor of 1.35 lets through
     - high
     - a test on a hand nand2 model whose pin A has the larger rise capacitance and pin B the larger fall
     - ``tests/method.test``, ``liberty-6``
   * - CP-5
     - ``jetcor/liberty.tcl``, ``rise_capacitance`` written with the fall value
     - high
     - the same test, in the other order
     - ``tests/method.test``, ``liberty-6``
   * - CP-6
     - ``jetcor/cli.tcl``, ``with_estimates`` taking the longer of two neighbouring edges for the time step
     - medium
     - a test with two rows at one point whose longer total and shorter edge come from different rows, in both orders
     - ``tests/method.test``, ``deck-6``
   * - CP-7
     - ``jetcor/report.tcl``, the steps table's separator row two columns short of its header
     - low
     - every markdown table of the report is built by one proc, which counts its separator from the header and fails on a row of another width
     - ``tests/report.test``, ``report-table-1`` to ``report-table-4``
   * - CP-8
     - ``jetcor/report.tcl``, the legend of histogram (a) stating ``(ours + kit) / kit``
     - low
     - the formula stands once in the report's code, and a test evaluates it against ``jetcor::histogram::error_pct`` above and below the kit
     - ``tests/report.test``, ``report-legend-1``

Building the pulse tables
-------------------------

The release 0.2 plan's review (T-1 to T-5) and what our own runs and tests found while the pulse tables of seven cells on both kits went in.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T-1
     - a run that does not upset has no VDD/2 crossing, so its width ``meas`` fails, while reading a failed measure as no upset would let an aborted run pass
     - high
     - each run is judged from the output's extreme over the whole window and its last time point, which must equal the stop time. The width is measured only where the extreme passes VDD/2, and must then exist. A run that does not upset is a measured zero with its amplitude. An aborted run, a misnamed node, a missing value and an output that has not returned after three longer windows each fail the cell, and its table is not written
     - ``tests/pulse.test``, ``session-2`` to ``session-9`` on a recorded sg13g2_inv_1 session and copies of it with one line edited, ``attempts-1`` to ``attempts-3``; ``make pulses`` in ``make test``
   * - T-2
     - direction from the resting level pushed sg13g2_nand2_1's stack node up at A=1 B=1, and Y crossed at 1000 fC
     - high
     - direction from the diffusion a net touches in the netlist we simulate: n toward ground, p toward the supply, one entry each for a net with both
     - ``tests/pulse.test``, ``diffusion-1``, ``diffusion-3``, ``entries-1``, ``stack-net-1`` (the committed table pulls the stack net down only and finds it sensitive at A=1 B=0)
   * - T-3
     - an ``EXP`` source with zero delays adds charge that depends on the time step
     - high
     - one delay t0 = 100 ps for both exponentials, and t0 = 0 refused. The hand calculation runs at the largest step of any strike deck, on a bare 10 fF capacitor with 5 fC through each diffusion: 2 ps while the pulse tables were the only strike decks, 10 ps since the path decks. The hand calculation's deck with both delays at 0, run at 2 ps on 2026-12-20, moved the node by +1.33% and integrated +1.33% more than Q, past its 1%
     - ``tests/pulse.test``, ``strike-delay-1`` to ``strike-delay-3``, ``hand-1`` to ``hand-5``; the hand calculation in ``make pulses``, which moved the node within 0.0026% of Q/C at 2 ps and within 0.065% at 10 ps, and integrated Q within 0.1%, on 2026-12-20
   * - T-4
     - the three parts of release 0.2 each kept a CI share of its own
     - medium
     - one line for the whole release in ``doc/method.md``, at most 420 s on 2 cores: pulse tables about 60 s from the sessions of ``make pulse``, strike decks and critical charges from a probe of one strike run a kit. The probe shows the strike decks must take a coarser step than the pulse tables' 2 ps to fit
     - the line in ``doc/method.md``; the ``pulses``, ``strikes`` and ``qcrit`` step times in ``reports/*.md``. The strike decks take a 10 ps step and one session a path. The bisection keeps both levels in one session, ends each crossing run at its crossing, and puts all four direct runs of a path in one process
   * - T-5
     - the early break leaves a load with no run below its break, so a lookup between two loads with different breaks has a corner with no run
     - high
     - each load stores its break charge and amplitude. Below it the width is zero on the break's premise that the amplitude grows with Q, and a run below a charge that did not upset fails the cell. Lookups interpolate only between runs and the zero region, and fail between a break and the first upset above it, where no run was made
     - ``tests/pulse.test``, ``session-4`` (a run above the break that does not upset), ``lookup-4`` to ``lookup-6`` (gaps), ``lookup-1`` to ``lookup-3``, ``lookup-7``, ``lookup-8`` (off the grid, last intervals, outside), ``table-5``, ``table-6``
   * - PT-1
     - the second simulation as the issue names it, sky130 nand2_1 at A=1 B=1 with the output pulled down, has no charge above its break: Y rests at 0 V and a pull-down never upsets it
     - low
     - we run the pull-up of Y at that bias, the entry that upsets, at the middle load (9.13 fF) and the second listed charge above its break (200 fC)
     - ``make pulses``, 604.079 ps in the fresh run against 604.079 ps in the table on 2026-12-20; ``tests/pulse.test``, ``second-run-1``, ``second-1``, ``second-2``
   * - PT-2
     - sg13g2_nand2_1's stack net is sensitive at A=0 B=1 as well, from 300 fC at the three smallest loads, where the plan names A=1 B=0 alone
     - low
     - none: the strike pulls the net far enough below ground that the A transistor, its gate at 0 V, turns on and pulls Y down. The table keeps what the run measured
     - ``tests/pulse.test``, ``stack-net-1``
   * - PT-3
     - charges written as integers divided as integers in the lookup: ``log(70/50)`` was ``log(1)``, and the width at 70 fC came out as the run's at 50 fC
     - medium
     - every ratio of the lookup divides in floating point
     - ``tests/pulse.test``, ``lookup-1`` and ``lookup-2``, which failed on the integer division
   * - PT-4
     - a survey of 49 one-line changes to the five new files, each on a copy against ``tests/pulse.test`` alone, found changes that no test caught. Fourteen change what a bad input does: tau_b of 0, a run of an entry past the last, a second width, a width without an upset, tables of one load or a load given twice, a point on a grid load beside a gap, break amplitudes and the strike in the comparison, a short fresh run and too little charge in the checks, one run above a break at the middle load, and the plot's choice of entries and its loads with no upset. Five change deck lines that only ngspice would judge
     - medium
     - a test for each of those nineteen. The rest are left: three change nothing, three change nothing for the seven cells and their 7-load grids, five move a limit at its exact value alone, three change only the message of a bad input or a case ngspice does not produce, and one adds an empty row to the plot
     - ``tests/pulse.test``, ``strike-times-2``, ``deck-lines-1``, ``deck-lines-2``, ``session-10`` to ``session-12``, ``table-8``, ``table-9``, ``lookup-10``, ``compare-5``, ``compare-6``, ``hand-6``, ``second-4``, ``second-run-2``, ``report-least-1``, ``report-plot-2``
   * - PT-5
     - a lookup on the last grid load read the load below it too, so a charge that load had no run for failed, though the last load held a value
     - medium
     - a point on either grid load of its interval reads that load alone
     - ``tests/pulse.test``, ``lookup-11``, which failed before the fix

Carrying pulses down the timed paths
------------------------------------

What our runs and tests found while the strike decks, eq (2) and its study went in.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SD-1
     - the 2-NAND chain with its B inputs on ports: sta's graph-based arrival on sg13g2 at typ_1p20V_25C was 614.3 ps against 542.8 ps in ngspice (+13.2%, past the 10% gate), path-based +1.9%. Each port's slow ramp reaches a B pin and sta takes the worst slew into each output
     - low
     - B tied to 1, as the paper's chain holds it. The pessimism is sta's, the one listed for sg13g2's fast corner, and the chain with ports was a draft that never reached a commit
     - ``make paths``: the chain at +2.46% on sg13g2 and -0.59% on sky130 at the typical corners on 2026-12-20
   * - SD-2
     - eq (2) only keeps or shortens a pulse, while in ngspice each stage moves a pulse by the difference between its leading and trailing delays; sky130's seven-cell chain at 100 fC ends at 42 ps in ngspice and 407 ps by eq (2)
     - study
     - none: that is eq (2) as the paper gives it, and the study reports it with no pass mark
     - the study section of ``reports/*.md``; ``make study``
   * - SD-3
     - a strike deck judged as the path deck is judged would fail every stage the pulse never reaches, where a width ``meas`` finds no crossing (T-1 on the paths)
     - high
     - each stage output is judged from its extreme over the whole window and the run's last time point; the width is measured only where the extreme passes VDD/2 and is then required; a stage the pulse did not reach is a measured zero and is counted in the study apart from the errors
     - ``tests/strike.test``, ``parse-1`` to ``parse-8`` on a recorded sg13g2 2-NAND chain session and copies with one line edited, a real session with a misnamed node, ``summary-1``, ``summary-2``
   * - SD-4
     - a strike deck with the path's launching ramp would cross at Q = 0 (DR-8)
     - high
     - the ramp card is replaced by a DC source at a parameter that each launching level sets; the circuit is the one ``jetcor::pathdeck::circuit`` builds for the delay decks. After that split the delay decks of sky130's adder and sg13g2's chain at the typical corners came out byte for byte as before
     - the strike decks of ``make strikes``; ``tests/pathdeck.test``

   * - SD-5
     - a survey of 47 one-line changes to ``strikedeck.tcl``, ``propagation.tcl``, ``study.tcl`` and ``timedpath.tcl``, each on a copy against ``tests/strike.test``, ``tests/timing.test`` and ``tests/pathdeck.test``, left 27 uncaught. Seventeen change what the code does: the deck's lines for each diffusion, edge and launching level, the attempt count and the starting rail, a stage numbered 0, amplitudes, delays after a dead pulse, a path or charge given twice, the width bound, the first stage's edge in the study, a one-stage path end, Table 3's edge, and the design's pin capacitance
     - medium
     - fifteen tests, which catch each of those seventeen. The rest are left: four change nothing (the two eq (2) limits, the report's edge in the stage list, the netlist's ``wire`` filter), and six move a limit at its exact value alone (10 mV twice, VDD/2, a width of 0, a load 0.5% off, a tie between side states)
     - ``tests/strike.test``, ``deck-1`` to ``deck-3``, ``judge-3``, ``judge-4``, ``parse-9``, ``parse-10``, ``carry-3``, ``file-3``, ``file-4``, ``compare-3``, ``carried-1``, ``summary-3``, ``table3-1``, ``design-1``

Critical charge
---------------

What our runs and tests found while the bisection, the direct runs and the anchor went in.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - QC-1
     - a run that ends at its crossing has a last time point before its stop time, which T-1 alone fails, while letting any early end count as a crossing would pass an aborted run
     - high
     - a run may end early only where the path end's last point is past VDD/2 and the point before it is not, which is where ``stop when`` interrupts it. Any other early end fails the search
     - ``tests/qcrit.test``, ``parse-4``, ``parse-6``, ``judge-2``
   * - QC-2
     - the direct deck writes its charges to six digits, so a run lay a millionth inside its margin, and the first ``make qcrit`` failed four held paths (sg13g2 adder4 path 2, level 1: 126.258 fC against 126.25785 fC)
     - medium
     - the verdict allows 1e-5 of rounding, far inside the margin
     - ``tests/qcrit.test``, ``direct-2`` and ``direct-3`` at 4.9% and 5.1%, 0.99 fC and 1.01 fC
   * - QC-3
     - under the Q-in-pC fault the critical charge comes out below the 1 fC margin, and refusing to write a lower charge that is not positive stopped the direct deck before any run, a crash and not a catch by value
     - high
     - a lower charge that is not positive is left out of the deck and counted as a miss, and the higher run is still made
     - ``tests/qcrit.test``, ``margin-1``, ``direct-5``; signoff ``faults``, entry ``q_read_as_pc`` on both kits
   * - QC-4
     - the bare capacitor of the anchor has no path back to its rail, so the settling rule of the path decks would run it again at every window and fail it
     - medium
     - the anchor's search watches no return: its node only moves one way, so the extreme at the window's end decides
     - ``tests/qcrit.test``, ``anchor-1`` on the recorded sg13g2 anchor, ``deck-2``; the anchors of ``make qcrit``
   * - QC-5
     - the model's figure can only take a listed charge. On sky130 it gives 50 fC at level 0 of every adder path, where ngspice needs 50.7 fC to 52.4 fC
     - study
     - none: the figure is the issue's, the least listed charge. The report gives its error and whether the critical charge lies between it and the listed charge below
     - ``tests/qcrit.test``, ``model-1``, ``report-1``; the report section of ``make qcrit``

   * - QC-6
     - a survey of 65 one-line changes to ``qcrit.tcl``, ``direct.tcl`` and the attempt helpers they share in ``strike.tcl``, each on a copy against ``tests/qcrit.test``, left 40 uncaught. Thirty-three change what the code does: the deck's charge order, bracket updates, retry count, window growth, last and prior points, rails, crossing side and launching levels, the anchor's diffusions, the direct deck's extreme and retries, the stop-time and doubling checks of both parsers, a run 0, a charge changed between attempts, a stage given twice, the result file's level, charge, format, corner and library checks, the direct session's plan and the window it records
     - medium
     - eleven tests, which catch each of those thirty-three. The rest are left: six move a limit at its exact value alone (a prior point at VDD/2, the anchor's 1%, a critical charge of exactly 1 fC, the message for a lower charge of exactly 0 fC, the judge's 10 mV, the delivered charge's 1%), and one changed nothing: a second refusal of a run past the last step, which reading makes already, and which is now removed
     - ``tests/qcrit.test``, ``deck-3`` to ``deck-5``, ``judge-4``, ``parse-10``, ``anchor-4``, ``file-2``, ``collect-2``, ``direct-deck-3``, ``direct-9``, ``direct-10``

Repairs from the review of the path-based figures
-------------------------------------------------

The review after the path-based repairs found five survivors of a second random fault draw, no comparison with the kit's own library on the timed paths, a retry that reads as a failure, and no cause for the sky130 fast corner's miss. The lock gained the two flip-flops at the same time. Each survivor's test below was run on a copy with its change and fails there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RP-1
     - ``jetcor/fit.tcl``, the segment loop's ``+ 1 < max_segments`` made ``<=``: a column that needs one segment past the limit gets it
     - medium
     - tests on columns that need exactly the limit and one segment past it
     - ``tests/method.test``, ``fit-7``, ``fit-8``
   * - RP-2
     - ``jetcor/histogram.tcl``, ``finite`` taking ``abs(value) <= Inf``: an infinite error or bin edge is binned as overflow instead of failing
     - low
     - tests with Inf and -Inf as values and as a bin edge. NaN cannot tell the two apart, since ``value == value`` already refuses it
     - ``tests/histogram.test``, ``histogram-6a``, ``histogram-6b``
   * - RP-3
     - ``jetcor/cli.tcl``, ``longest_first`` refusing a session cost of exactly 0
     - low
     - tests at a cost of 0, taken, and of -0.001, refused
     - ``tests/order.test``, ``order-3a``, ``order-3b``
   * - RP-4
     - ``jetcor/report.tcl``, the label of histogram (d) stating ``(sta + ngspice) / ngspice``
     - low
     - the label's formula stands once in the report's code, and a test evaluates it against the stage error that ``jetcor::cli::paths`` computes, read from that proc's body, above and below ngspice
     - ``tests/report.test``, ``report-legend-2``
   * - RP-5
     - ``jetcor/histogram.tcl``, the histogram table's separator two cells short of its header
     - low
     - a test of the separator against a header of three cells
     - ``tests/histogram.test``, ``histogram-14a``
   * - RP-6
     - nothing showed whether our library times real paths better or worse than the kit's own, and the kit's arrivals carry no bound, so a table reader that took the wrong group, axis or row order, or a kit path through other pins and edges than ours, would pass unseen
     - medium
     - every path of every written corner is timed again with the kit's Liberty of the corner, graph-based and path-based, through both pins of every stage with their edges, and reported beside ours with each design's mean and worst. On adder4 at each kit's typical corner, the first stage of path 1 with one kit timing group is recomputed from the kit's own table read at run time, within 0.1 ps of report_dcalc, and a miss or a check that cannot run fails ``make paths``
     - ``tests/kitpaths.test``, ``read-1`` to ``read-5``, ``table-1`` to ``table-3``, ``interpolate-1``, ``check-1`` to ``check-5``, ``same-1``, ``summary-1`` to ``summary-4``; ``make paths`` in ``make test`` (sky130 +0.000001 ps, sg13g2 +0.000007 ps on 2026-12-21); the paths tables of ``reports/*.md``
   * - RP-7
     - sky130 mux2_1 at ss_100C_1v60, A1 to X with A0 and S at 1: point 0 (10 ps, 0.5 fF) has a fall delay of 469 ps, its first window ended at 463 ps with the output at 1.11 V, ``make`` printed ``measure 'delay' failed`` and the whole session ran again with windows three times as long. Three other arcs of the cell did the same
     - low
     - each edge runs again in its session, with the settle time three times as long, while its output is short of its far slew threshold at the stop time, at most three runs. A failed session says that it runs again and, after a second failure, that the arc fails and its cell is left out. Its first output is kept as ``first.out``, and the report counts such sessions
     - ``tests/method.test``, ``window-1`` (the recorded first session before the change) to ``window-8``, ``session-1`` to ``session-3``, ``sessions-1`` to ``sessions-3``; the four grid sessions run on 2026-12-21, each passing its first session with one edge of point 0 run twice; the session count of the fresh ``make`` in ``reports/*.md``
   * - RP-8
     - sky130 ff_n40C_1v95 misses its kit median at 20.88% and its pending row gave no cause, so a fault in our extraction or deck would look the same as kit tables that the kit's own netlist and models do not reproduce
     - low
     - ``make plain`` runs the kit's own SPICE netlists at every point of the corner decision's reference tables at all three corners, with our arc-sweep deck, and commits the signed medians beside ours. At ff the kit's own netlist gives +15.7% on cell_rise and +22.4% on rise_transition, against -1.1% and -1.0% at tt. The figures stand in the report's corners table and the ff pending row, and the corner stays left out
     - ``tests/plain.test``, ``plain-median-1`` to ``plain-check-5``; ``make plain`` at add77ba on 2026-12-21; ``make plain-check`` in ``make test``, the probe point in a fresh ngspice from a deck written apart within 1% (132.041 ps against 132.040 ps)
   * - RP-9
     - the locked cell lists gained sky130_fd_sc_hd__dfxtp_1 and sg13g2_dfrbp_1, and ``signoff run`` fails its lock check until a change copies them (R5-3)
     - medium
     - the lock is copied unchanged, and each flip-flop stands in ``signoff/pending`` as ``LIBRARY:liberty:CELL/*/present``, not built yet
     - ``signoff lock`` and the ``liberty`` items of ``make signoff`` in ``make test``

Repairs from the review of release 0.2
--------------------------------------

The review of release 0.2 found Table 3 outside the regime the paper measures, eq (2) blind to the different delays of a pulse's two edges, eleven survivors of a third random fault draw (seed 20261221), and one pulse table that a fresh run did not reproduce byte for byte. Each survivor's test below was run on a copy with its change and fails there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RT-1
     - every Table 3 row of both kits had PW(n0) of 205 to 930 ps, wider than 2d at every sky130 stage, so eq (2) returned its input and the intrinsic and fitted columns were one number
     - medium
     - nine charges a launching level bisected on the chain's strike deck at a 2 ps step until PW(n0) is within 2% of targets spread from the narrowest pulse n0 shows to four times the chain's largest d, rows with a zero n4 counted apart. The listed charges stay as a second table of wide pulses, with a count of the rows where eq (2) returns its input. The two columns now differ on both kits
     - ``tests/table3.test``, ``replay-1`` to ``compare-1``; ``tests/strike.test``, ``regime-1``, ``table3-1``, ``report-1``; ``make study`` of 2026-12-21, run twice with byte-identical files; ``make table3-check`` in ``make strikes``
   * - RT-2
     - eq (2) keeps or shortens a pulse, while each stage delays its two edges by different amounts, which left a path-end mean error of 30% (SD-2)
     - medium
     - the pulse tables and every stage of the strike decks record both edge transitions between the kit's slew thresholds. A second study model carries both edges with the fit's delay and transition at each edge's own input transition, eq (2) with the leading edge's d still removing and attenuating. It stands beside eq (2) in every study table, Table 3 and the histogram PNG. Eq (2) stays the model of the critical charge
     - ``tests/propagation.test``, ``edges-hand-1`` and ``edges-hand-2`` (one stage of the committed nand2_1, both polarities) to ``edges-bad-2``; ``tests/pulse.test``, ``deck-edges-1``, ``deck-edges-2``, ``edge-levels-1``, ``edges-1`` to ``edges-7``, ``lookup-12``, ``second-5``, ``second-6``; ``tests/strike.test``, ``parse-11``, ``parse-13`` to ``parse-15``; ``make pulses`` (second simulation of the edges) and ``make strikes`` in ``make test``
   * - RT-3
     - ``jetcor/deck.tcl``, ``window_lines``, ``min(full, $edge_estimate)`` made ``max``: a step of 5 ps where the edge asks for 0.4 ps
     - medium
     - a test that evaluates the deck's control lines in Tcl and reads the step it asks for
     - ``tests/method.test``, ``deck-7``
   * - RT-4
     - ``jetcor/deck.tcl``, the next point's estimate ``abs(delay) + edge`` made ``- edge``, on either edge's line
     - medium
     - a test of both edges' estimates, 60 and 70 ps
     - ``tests/method.test``, ``deck-8``
   * - RT-5
     - ``jetcor/direct.tcl``, ``let stop = $t0 + $window`` made ``-``: a negative stop time
     - medium
     - the stop time of the recorded session's deck, 3.45532e-09 s
     - ``tests/qcrit.test``, ``direct-deck-4``
   * - RT-6
     - ``jetcor/qcrit.tcl``, ``run_path``, ``$index > [llength $paths]`` made ``>=``: the last path refused
     - medium
     - the last of three paths taken and the fourth refused
     - ``tests/qcrit.test``, ``path-1``
   * - RT-7
     - ``jetcor/model.tcl``, ``playback``, ``$slew_ps < [lindex $slews 0]`` made ``<=``: a lookup at the first slew column refused, the column eq (2) reads
     - medium
     - a lookup exactly at 10 ps taken and one at 9.999999 ps refused
     - ``tests/heldout.test``, ``playback-7``
   * - RT-8
     - ``jetcor/study.tcl``, ``table3``, ``$n4 > 0 ?`` made ``>=``: a zero n4 divides by zero
     - medium
     - a Table 3 row whose n4 is zero in ngspice gives no error and is counted apart
     - ``tests/strike.test``, ``table3-1``
   * - RT-9
     - ``jetcor/strikedeck.tcl``, the window in ps ``$window * 1e12`` made ``/ 1e12``
     - medium
     - the recorded session's window, 3104.26 ps
     - ``tests/strike.test``, ``parse-12``
   * - RT-10
     - ``jetcor/model.tcl``, ``value``, ``<= 1e-9 * abs($slew_ps)`` made ``<``
     - low
     - a column exactly at the tolerance taken, at a slew whose tolerance is exact in binary, and a column of 0 ps read at 0 ps
     - ``tests/heldout.test``, ``value-1``
   * - RT-11
     - ``jetcor/pathdeck.tcl``, a ramp's later point ``>= $level_tolerance`` made ``>``
     - low
     - a point exactly 1 mV off refused and 0.999 mV taken
     - ``tests/pathdeck.test``, ``pathdeck-ramp``
   * - RT-12
     - ``jetcor/fit.tcl``, ``worst] > 1.0`` made ``>= 1.0``: a column exactly at its tolerance gets a knot more
     - low
     - a column whose one segment sits exactly at the tolerance, and one just past it
     - ``tests/method.test``, ``fit-9``
   * - RT-13
     - ``jetcor/study.tcl``, ``differences`` (now ``stage_differences``, which Table 3's CI check shares), ``$difference > $compare_ps`` made ``>=``: a width exactly 0.5 ps off a narrow one is a difference
     - low
     - a committed width of 60 ps, where 0.5% is 0.3 ps and the 0.5 ps bound decides alone, against 60.5 and 60.51 ps
     - ``tests/strike.test``, ``compare-4``
   * - RT-14
     - a fresh ``make pulse`` gave two amplitudes of sky130 a21oi_1 as 3.08612e-09 V against 3.08613e-09 V committed, so the tables were not reproducible byte for byte
     - low
     - widths and transitions written to 0.01 ps and amplitudes to 0.1 mV, fixed, in the pulse tables, strike files and Table 3 files, zero without a sign. The README says that ``make pulse`` reproduces every table
     - ``tests/pulse.test``, ``resolution-1``; two ``make pulse`` runs in fresh clones on 2026-12-21, all 14 tables byte-identical

Pulse tables at the onset
-------------------------

The plan's review after release 0.2 (N-2, R5-2), a hidden check of the committed tables with ngspice decks written outside the project, and what our own runs and tests found while each load's onset, the charges above it and the held-out pulse points went in.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 26 18

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - N-2
     - trapezoids on the pulse table's charge list miss the integral over Q: a break at 20 fC, the next listed charge 50 fC and Q_s = 5 fC leave P_L 49 times low
     - high
     - each load's onset is bisected between the break and the next listed charge to 1% of the break or Q_s/20, whichever is smaller, in the cell's table session, at most 24 steps. Q_s is a stated input of each kit, 5 fC, named with its source in ``doc/method.md``. P_L on steps of at most Q_s/10 and R integrated exactly per step belong to the latching window, which is not built (``jetcor:unbuilt:latching_window``)
     - ``tests/pulse.test``, ``session-2``, ``onset-bracket-1`` to ``onset-bracket-3``, ``bisection-1`` to ``bisection-11``, ``check-gap-1`` to ``check-gap-3``; ``make pulse`` of 2026-12-21, every onset within its tolerance; ``make pulses`` in ``make test``
   * - R5-2
     - between two grid loads the lookup mixed one load's width with the zero below the other load's onset: sg13g2 nand2_1 A=0 B=1, Y pulled down, upsets from 110 to 115 fC at 57 fF, where the lookup gave 65.8 ps at 110 fC and 77.7 ps against 113.1 ps at 115 fC
     - high
     - the onset is linear in load between two records and the lookup is zero below it. Above it each record is read at the same ln(Q/onset) and the two values are linear in load. Half of each cell's held-out points lie at off-grid loads in the band between two onsets and are judged on their upset verdict as well as their width
     - ``tests/pulse.test``, ``lookup-4`` to ``lookup-9``, ``lookup-17``, ``lookup-18``, ``judge-3``, ``draw-1`` to ``draw-3``; the held-out points of every committed table, judged again from the files in ``make pulses``
   * - OT-1
     - the hidden check found the lookup 22.8% short on sky130 xor2_1 just above a break, 19.8% on sky130 nor3_1 and 13.2% in sg13g2 a21oi_1's last load interval, though every tabled run reproduced within 2 ps
     - high
     - the onset bisected, 4 charges added geometric in each of the first 2 listed intervals above it, and 10 held-out points a cell from a fixed seed held to 5% or 5 ps, the bound of the delay tables. A miss adds a load or runs at the charges the lookup read, for at most 2 rounds with new points. A cell that still misses is left out of every transient analysis and stands in ``signoff/pending``
     - ``tests/pulse.test``, ``judge-1``, ``judge-2``, ``worst-1`` to ``worst-3``, ``recheck-1`` to ``recheck-3``, ``usable-1``, ``usable-2``, ``redraw-1``, ``redraw-2``, ``repair-plan-1``, ``repair-plan-2``, ``tables-1``; ``make pulse`` of 2026-12-21
   * - OT-2
     - the model's critical charge stepped along the charge list: sky130 chain path 2 at 63.64 fC in ngspice and 100 fC by the model (+57%)
     - medium
     - bisected geometrically on the lookup and eq (2) between the table's least and largest charges in 16 steps, reported beside the path's bisection with its error, and each level past 5% named with its cause. A lookup that fails fails the figure and is never read as no pulse
     - ``tests/qcrit.test``, ``model-1`` to ``model-7``, ``file-3`` to ``file-5``, ``report-1`` to ``report-4``, ``path-3``; ``make qcrit`` in ``make test``
   * - OT-3
     - eq (2) was studied where it attenuates on the 2-NAND chain alone
     - low
     - each path's strike runs add the first stage's onset at its load and the charges the table adds above it
     - ``tests/strike.test``, ``charges-1`` to ``charges-5``, ``written-1``, ``refined-1``, ``file-5`` to ``file-7``, ``carried-2``, ``fits-1``; ``make study`` of 2026-12-21
   * - OT-4
     - the first draft added charges only up to the next listed charge. sky130 inv_1 with A at 0 then missed held-out points by 8 to 15% at 50 to 90 fC between 3.6 and 9.5 fF, where the onset lies just below 50 fC and the width still rises from 69 to 530 ps up to 100 fC
     - medium
     - charges added in the first two listed intervals above the onset. The cell then passed all 10 points with no repair
     - probe runs of sky130 inv_1 on 2026-12-21; ``tests/pulse.test``, ``session-2``, ``added-1`` to ``added-3``
   * - OT-5
     - sg13g2 nand2_1 A=0 B=1 missed by 5 to 9% at 230 to 290 fF and 550 to 900 fC, where widths of 1.7 to 2.4 ns grow faster than ln Q. Adding the point's load moved the miss to the next point, and the cell was left out after two rounds
     - medium
     - a point above the band that misses adds a run at each of its two loads at the charge the lookup read there, and its load only if it misses again. In the ``make pulse`` of 2026-12-21 the cell passed with three loads and the runs of one point added
     - probe runs of sg13g2 nand2_1 on 2026-12-21; ``tests/pulse.test``, ``repair-plan-1``, ``repair-plan-2``, ``check-repair-1``, ``points-5``
   * - OT-6
     - ``jetcor::pulsepoints::judge`` held the error to its bound after rounding it to 0.01%, so a point 5.0045% off passed
     - medium
     - the bound is held on the unrounded error, which is written rounded
     - ``tests/pulse.test``, ``judge-4``
   * - OT-7
     - the session parser accepted a bisection that reached its bound of steps with its bracket still open, which only the table check caught after the held-out points had run
     - low
     - the parser fails it
     - ``tests/pulse.test``, ``bisection-10``
   * - OT-8
     - ``jetcor::pulse::charge_words`` moved to fC for the bisection, and the strike decks, which wrote its words into their charge parameters as coulombs, would have struck 10^15 times the charge
     - high
     - the strike decks write their own words in coulombs and fail two charges with one word
     - ``tests/strike.test``, ``words-1``
   * - OT-9
     - the run counts took the listed break as skipped wherever the bisection moved it, 37 too many on sky130 nand2_1
     - low
     - the listed break counts as run
     - ``tests/pulse.test``, ``table-1``
   * - OT-10
     - a record where every listed charge upsets has no onset within the list, and the lookup between it and the next load took its least charge as one
     - low
     - such a record is read alone on its load and fails between loads. No committed table has one
     - ``tests/pulse.test``, ``lookup-18``
   * - OT-11
     - a path whose first stage's table is left out failed its critical charge before the bisection, so a listed cell would still fail CI
     - medium
     - the path keeps its critical charge and its direct runs and has no model figure, its limit naming why. The eq (2) study of such a path still fails, since its strike charges come from the table; no committed table is left out
     - ``tests/qcrit.test``, ``path-2``, ``path-5``

   * - OT-12
     - the strike session named the first stage's pulse table file ``path``, the name of the sta path it was given, so every path's session failed on the path's start point
     - medium
     - the file has a name of its own. No unit test runs a strike session, which needs ngspice
     - ``make study`` of 2026-12-21, which failed before the repair and wrote every strike file after it

   * - OT-13
     - a point whose miss added runs at the charges its lookup read stayed among the held-out points and was judged again against the table changed to meet it, so it no longer tested the table
     - medium
     - a point for which a repair added its load or runs is held out no longer, and the points drawn beside it stand in its place. It stays the next round's work until its load is a record, so one that still misses adds its load, as the committed tables were made
     - ``tests/pulse.test``, ``worst-3``, ``worst-4``; the report's held-out counts of the committed tables

Repairs from the review of the onset tables
-------------------------------------------

The review after the onset tables landed drew 120 pulse points at off-grid loads in decks of its own and found 8 past 5% or 5 ps, all short, and one wrong verdict. It also found CI at 35 to 39 minutes on 2 cores before the flip-flops, and five survivors of a fourth random fault draw. Each survivor's test below was run on a copy with its change and fails there. The rows marked LG are what our own runs and tests found while the probes went in.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R6-1
     - the onset moves steeply between two grid loads, where ten held-out points a cell rarely land: sky130 mux2_1 A0=0 S=0 A1=0 on a_76_199# through n-diffusion, onset 22.2 fC at 65.3 fF and 65.6 fC at 173.0 fF, so the lookup at 99.4 fF called 30 fC no upset and gave 475.26 ps at 43.05 fC where the review's deck gave 609.21 ps. A rule on two loads' onsets or widths would fire in most intervals
     - high
     - each interval with an onset at both loads is probed at its geometric middle load, at 0.98, 1.02, 1.5 and 3 times the onset read there. A probe whose verdict differs or whose width misses 5% or 5 ps adds the middle load with its own onset, for at most three rounds, each probing beside the loads the round before added. The probes stay in the table and are judged again from the file where no later load or repair run changed their interval
     - ``tests/pulseloads.test``, ``probe-plan-1``, ``probe-plan-2``, ``probe-bound-1``, ``probe-add-1``, ``probe-recheck-1``, ``probe-recheck-2``, ``report-loads-1``; the ``make pulse`` of 2026-12-21, 3601 probes on sky130 and 4938 on sg13g2 adding 361 and 588 loads, and the review's worst case, sky130 mux2_1 at 99.41 fF and 43.05 fC, read 607.81 ps against our run's 609.22 ps (the method notes, Loads between the grid)
   * - R6-2
     - where one load of an interval upsets within the list and the other does not, the lookup fails above the one onset: sky130 nand2_1 A=0 B=1 on a_113_47#, 930.2 fC at 1.32 fF and no upset to 1000 fC at 3.47 fF, with adder gates at 2.49 fF; 21 such intervals in 11 of 14 tables
     - high
     - the load where 1000 fC just upsets is bisected on ln C to 1% in at most 12 steps and tabled as a boundary load, after the table session and after every session that adds loads. Past it the lookup is zero at every listed charge. The session's loads are replayed against its verdicts
     - ``tests/pulseloads.test``, ``interval-1``, ``open-1``, ``boundary-lookup-1`` to ``boundary-lookup-3``, ``boundary-session-1`` to ``boundary-session-5``, ``boundary-deck-1``; the same ``make pulse``, 11 boundary loads a kit and no interval left open
   * - R6-1a
     - the review's nine points were drawn outside the project and judged once
     - medium
     - they are fixed cases (``tests/cases/pulse_review.csv``) that every ``make pulse`` runs with our deck and judges as held-out points. The review's widths are kept for scale only. A case that misses leaves its cell out
     - ``tests/pulseloads.test``, ``cases-1`` to ``cases-4``; the same ``make pulse``: 7 of the 9 pass. sg13g2 mux2_1 and nand2_1 miss by -10.64% and -10.29% and stand in ``signoff/pending`` (LG-4)
   * - R6-1b
     - ten held-out points a cell, none sure to land in the last load interval, where release 0.2 missed by 13.2%
     - medium
     - 40 points a cell, 10 in the last grid load interval, half of each part in the band. A part with no interval of two onsets gives its share to the other (sg13g2 inv_8's last grid interval has none)
     - ``tests/pulse.test``, ``draw-1``, ``draw-2``; ``tests/pulseloads.test``, ``draw-last-1``, ``draw-last-2``
   * - R6-4
     - ``make test`` took 2100 to 2325 s on 2 cores before the flip-flops (180 s) and the latching window (150 s)
     - medium
     - the pin capacitance study to ``make`` with a committed study file; the sample keeps inv_1 and nor3_1's arc from A; the critical charge bisected afresh on adder4 path 3 a kit and every other path's committed charge held by its direct runs, the committed files failing where their path differs from the one just timed; the pulse tables of inv_1 alone afresh, the second simulation on the committed nand2_1 table and sky130 nand2_1's stack net struck afresh at one load
     - ``tests/qcrit.test``, ``study-1`` to ``study-5``, ``compare-1``, ``hold-1``, ``file-6``; ``tests/method.test``, ``rules-pins-1``, ``rules-pins-2``, ``fit-pins-1``, ``fit-pins-2``; ``tests/pincap.test``, ``pincap-study-1``, ``pincap-study-2``; ``tests/pulseloads.test``, ``stack-1``; the clean-clone runs of 2026-12-21, ``make test`` in 1134 s on 2 cores against 1654 s before the change (the method notes, CI time)
   * - RO-1
     - ``jetcor/table3.tcl``, ``$charge > $low`` made ``>=`` in the onset bracket's search
     - low
     - a test of runs at one charge written two ways, in both orders. The change only moves which spelling of an equal charge is kept, which no session makes, since one bisection never repeats a charge
     - ``tests/table3.test``, ``start-4``
   * - RO-2
     - ``jetcor/qcritreport.tcl``, the summed bisection time taking ``-`` for ``+``
     - low
     - a test of two records of 5.4 and 12.7 s summing to 18 s, and a record without its time failing
     - ``tests/qcrit.test``, ``report-5``
   * - RO-3
     - ``jetcor/plain.tcl``, the check deck's window ``5 * (delay + slew)`` made ``5 / (...)``
     - low
     - a test that the window grows with the probe's delay and slew, 695 ps at 50 ps and 1195 ps at 150 ps
     - ``tests/plain.test``, ``plain-check-6``
   * - RO-4
     - ``jetcor/pulse.tcl``, an extreme at exactly VDD/2 read as an upset (``<`` made ``<=``)
     - medium
     - a recorded session whose breaks at 300 fF sit at exactly 0.6 V from either rail: both stay breaks, and the runs just past VDD/2 upset
     - ``tests/pulse.test``, ``session-15``
   * - RO-5
     - ``jetcor/paths.tcl``, the clock line's ``(rise|fall) edge`` made ``(rise|rise) edge``
     - low
     - a test of the adder report clocked at the falling edge, which parses, and a clock edge of neither kind, which fails
     - ``tests/paths.test``, ``paths-26``
   * - LG-1
     - the first ``make pulse`` with probes left sky130 nor3_1 out: A=1 B=0 C=0 on a_109_297# through p-diffusion, a held-out point at 46.61 fF and 237.5 fC gave 59.86 ps against the lookup's 46.91 ps, and the review's case 37.95 ps against 30.65 ps. Probes at 1.02 times the onset missed on the same entries in all three rounds. Width rises from the onset like a square root, and the first geometric charge lay 4.8% above it
     - high
     - three charges just above every onset, at 1, 2 and 4% over it
     - ``tests/pulse.test``, ``added-4``; the ``make pulse`` of 2026-12-21, where nor3_1 passed its 40 points and the case read 33.22 ps against 37.95 ps
   * - LG-2
     - sky130 xor2_1 failed its table: the onset 31.25 fC at 9.43 fF times 1.04 landed on the bisection's middle 32.5 fC, so the record held one charge twice
     - medium
     - the parser and the table's check keep an added charge that lands on a run of the record once, compared at the deck's six digits
     - ``tests/pulse.test``, ``added-5``; the run of ca2e66d that wrote sky130 xor2_1's table
   * - LG-4
     - the review's two sg13g2 cases at 232.4 fF, 632.8 fC (mux2_1) and 249.5 fF, 766.4 fC (nand2_1) read 10.6% and 10.3% short. Widths of 1.5 to 2.4 ns bend in ln Q between the listed 500 and 1000 fC, where the tables have no run, and the probes at three times the onset missed there by 6 to 10% in every round
     - high
     - none yet: a probe's miss adds its load, as R6-1 sets, and a load does not mend a miss along Q. Both cells are left out of every transient analysis and listed, and the study and the model's critical charge skip a path whose first stage is one of them. The repair that mends it, runs where the lookup read each record, is the held-out points' and not the probes'
     - ``signoff/pending``, ``jetcor:pulse:sg13g2_mux2_1/typ_1p20V_25C``, ``jetcor:pulse:sg13g2_nand2_1/typ_1p20V_25C``; ``tests/strike.test``, ``leftout-1``
   * - LG-5
     - sky130 mux2_1 at A0=1 S=1 A1=0 on a_439_47#: the width jumps from 0 to between 50 and 135 ps within 0.7% above an onset that moves from 23.75 to 24.53 fC between 83.3 and 94.1 fF, and two held-out points beside the loads a repair added missed by 7% after the second round
     - medium
     - none yet: the cell is left out of every transient analysis and listed. No typical path of sky130 starts at mux2_1
     - ``signoff/pending``, ``jetcor:pulse:sky130_fd_sc_hd__mux2_1/tt_025C_1v80``
   * - LG-6
     - with sg13g2 nand2_1's table left out, CI's fresh strike path, adder4 path 3, starts at nand2_1, so its session ran no strike and its comparison with the committed file held nothing
     - medium
     - each library names its own CI strike path, sg13g2's adder4 path 2 from inv_1, and a fresh strike file with no run fails its comparison
     - ``tests/strike.test``, ``leftout-2``; ``make strikes`` of 2026-12-21, sg13g2 adder4 path 2 with no difference from its committed runs
   * - LG-3
     - a probe judged against the final table would meet a lookup that a later load changed, and fail a table that was right in its round
     - medium
     - each probe keeps the lookup it met. A probe is judged again from the file only where its interval is unchanged, and a probe that missed must have had its load added
     - ``tests/pulseloads.test``, ``probe-recheck-1``, ``probe-recheck-2``

Widths between the listed charges
---------------------------------

Found on the committed sky130 tables after the probes landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - WL-1
     - sky130 inv_1 and nand2_1 read up to 11.6% short between the listed 500 and 1000 fC on their heaviest loads
     - high
     - a run at the middle of each interval of two listed runs, kept where it misses
     - ``tests/pulsecharges.test``, ``pulse_cases.csv``
   * - WL-2
     - sky130 xor2_1 7.4% short at 74.48 fF, 79.47 fC, beside a load the last probe round added
     - high
     - probes continue until every interval is probed, after repairs too; a table left unprobed is left out
     - ``probe-rounds-1``, ``probe-left-1``, ``pulse_cases.csv``
   * - WL-3
     - points judged at 5% or 5 ps; sky130 nor3_1 4.9 ps short at 41.4 fF, 211.0 fC
     - high
     - 5% or 2 ps; a check at every interval of a record's runs; seven tables left out
     - ``judge-2``, ``recheck-4``, ``repair-checks-1``, ``pulse_cases.csv``
   * - WL-4
     - onset read as a chord between two loads, from the bisection's top; passing tables missed a quarter to a half of points at 1.005 times it
     - high
     - threshold from the two least upsets, a monotone cubic between loads, probes at 1.005, judged again each round
     - ``lookup-9``, ``threshold-1``, ``probe-rounds-1``, ``pulse_cases.csv``
   * - WL-5
     - six points just above the threshold between two loads missed by 5.6 to 8.5% and were kept out of the cases
     - high
     - fixed cases; knots between loads carry the threshold
     - cases lines 64 to 69, ``knot-plan-3``, ``knot-lookup-1``

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` and a ``[[fault]]`` entry in the configuration of each library, whose build remakes only what the patch touches.

.. list-table::
   :header-rows: 1
   :widths: 22 30 22 26

   * - fault
     - build
     - fails
     - caught in the runs of 2026-12-20
   * - ``tau_ns_as_ps``: tau written in ns as ps
     - Liberty from the committed model files
     - ``arcs``
     - by ``make heldout``: every cell misses its held-out points by about 1000 times and is left out, unlisted. Our gate shares the writer's tables, so no Liberty reaches signoff (B-4)
   * - ``nand2_positive_unate``: nand2 given positive_unate
     - Liberty from the committed model files
     - ``liberty``
     - by signoff ``liberty``, nand2_1 senses, by structure
   * - ``nand2_positive_unate_on_paths``: the same patch, held to the timed paths
     - Liberty from the committed model files
     - ``make paths`` on the chain at the typical corner
     - by value, ``paths past the bound``: sta times the chain's path from ``in`` at 1102.9 ps against 714.3 ps in ngspice (+54.4%) on sky130, and at 1064.1 ps against 791.8 ps (+34.4%) on sg13g2, since it carries the wrong edge through every later stage
   * - ``nor3_edges_exchanged``: rise and fall exchanged on the nor3 arcs
     - Liberty from the committed model files
     - ``arcs`` on nor3_1
     - by signoff ``arcs``: nor3_1 A to Y fall delay 505.8 ps in the table against 77.0 ps in ngspice at 10 ps and 16.3 fF on sky130, and 245.9 ps against 176.9 ps at 459.4 ps and 8.18 fF on sg13g2
   * - ``inv8_length_doubled``: one NMOS length doubled in inv_8
     - ``make fault-inv8``: inv_8 of the entry's kit characterised again at its typical corner, tau from the committed inv_1
     - ``arcs`` on inv_8
     - sg13g2: by signoff ``arcs`` in the ``make signoff`` run of 2026-12-20, inv_8 A to Y fall delay 75.35 ps in the table against 106.1 ps in ngspice on the kit's netlist at 459.4 ps and 32.72 fF (-29.0%). Before the repair round the patched cell missed its own held-out points and was left out, so nothing reached signoff. sky130: not caught, and listed. One finger of eight at double length moves the fall delay by +2.3% at signoff's grid point and at most +8.7% (+3.75 ps) on the kit grid, so signoff's items stay inside 5% (``sky130_fd_sc_hd:faults:inv8_length_doubled``)
   * - ``listed_intervals_unchecked``: the checks along the charge axis skip every interval of two listed runs
     - none: the patch changes ``jetcor/pulsecharges.tcl``, which the tests read
     - ``make tests``, which must print ``due-1 every interval of two neighbouring runs waits for a check``
     - by the tests on both kits' entries, in the ``make signoff`` of the clean-clone ``make test`` of 0502b94: ``due-1``, ``due-2`` and ``refine-1`` fail on the copy
   * - ``onset_intervals_unchecked``: only intervals of two listed runs, or beside a kept run, wait for a check
     - none: the patch changes ``jetcor/pulsecharges.tcl``, which the tests read
     - ``make tests``, which must print ``due-1 every interval of two neighbouring runs waits for a check``
     - by the tests on both kits' entries, in the same run: ``due-1``, ``due-2``, ``refine-1``, ``unborne-3``, ``repair-checks-1`` and three report tests fail on the copy
   * - ``heldout_bound_five_ps``: the held-out bound set back to 5% or 5 ps
     - none: the patch changes ``jetcor/pulsepoints.tcl``, which the tests read
     - ``make tests``, which must print ``judge-2 a width 1.9 ps off the lookup passes and 2.1 ps off fails``
     - by the tests on both kits' entries, in the same run: ``judge-2``, ``recheck-4``, ``probe-bound-1`` and the report and critical-charge tests that judge a point fail on the copy
   * - ``repair_runs_unchecked``: a repair round goes to its probes without checking its runs
     - none: the patch changes ``jetcor/pulse.tcl``, which the tests read
     - ``make tests``, which must print ``repair-checks-1 the runs of a repair round are checked like every other run``
     - by the tests on both kits' entries, in the same run: ``repair-checks-1`` fails on the copy, and no other test
   * - ``return_limit_unprinted``: the parser judges a run's return on the printed final level alone
     - none: the patch changes ``jetcor/pulse.tcl``, which the tests read
     - ``make tests``, which must print ``attempts-4 a final level printed on the return limit stands whether the deck ran again or not``
     - by the tests on both kits' entries, in the ``make signoff`` of the clean-clone ``make test`` of 3fbac56. On a copy here ``attempts-4`` fails, and no other test
   * - ``threshold_chord_between_loads``: the threshold between two records is their chord
     - none: the patch changes ``jetcor/pulsetable.tcl``, which the tests read
     - ``make tests``, which must print ``lookup-9 the threshold between two records bends with its neighbours, past a boundary of the list fails``
     - by the tests on both kits' entries, in the same run. On a copy here 36 tests fail, ``lookup-9`` and the other lookups between two loads among them
   * - ``knots_left_out_of_lookup``: the threshold between two records runs through the records alone
     - none: the patch changes ``jetcor/pulsetable.tcl``, which the tests read
     - ``make tests``, which must print ``knot-lookup-1 the threshold between two records runs through the knots between them``
     - by the tests on both kits' entries, in the ``make signoff`` of the clean-clone ``make test`` of 3ef8144. On a copy here ``knot-lookup-1`` and ``knot-lookup-2`` fail, and no other test
   * - ``knots_never_stray``: no knot is taken to stray from its reading
     - none: the patch changes ``jetcor/pulseknots.tcl``, which the tests read
     - ``make tests``, which must print ``knot-plan-3 a knot that strays from its reading just past the tolerance, above or below it, gets the thirds of the gaps beside it, and one just inside gets none``
     - by the tests on both kits' entries, in the ``make signoff`` of the clean-clone ``make test`` of 3ef8144. On a copy here ``knot-plan-3``, ``knot-plan-5`` and ``knot-add-2`` fail, and no other test
   * - ``threshold_at_least_upset``: a record's threshold is its least upset
     - none: the patch changes ``jetcor/pulsetable.tcl``, which the tests read
     - ``make tests``, which must print ``threshold-1 a record's threshold where the square of its width reaches zero, read between it and the least upset``
     - by the tests on both kits' entries, in the same run. On a copy here 45 tests fail, ``threshold-1``, ``threshold-2`` and ``lookup-2`` among them
   * - ``probes_not_judged_again``: earlier probes keep the verdicts of the table they met
     - none: the patch changes ``jetcor/pulseloads.tcl``, which the tests read
     - ``make tests``, which must print ``probe-rounds-1 the loads a round adds are probed in the next round, probes judged again add the loads where they now miss, and rounds stop once none misses``
     - by the tests on both kits' entries, in the same run. On a copy here ``probe-rounds-1``, ``probe-rounds-2`` and ``probe-left-1`` fail
   * - ``repair_run_below_least_upset``: a missed point above the band adds runs below a record's least upset
     - none: the patch changes ``jetcor/pulsepoints.tcl``, which the tests read
     - ``make tests``, which must print ``repair-plan-3 a miss above the band whose lookup read a record below its least upset adds its load``
     - by the tests on both kits' entries, in the same run. On a copy here ``repair-plan-3`` fails, and no other test
   * - ``q_read_as_pc``: the transient code's charge reader takes fC as pC
     - none: the patch changes ``jetcor/strike.tcl``, which the command reads
     - ``make qcrit-path/LIBRARY/adder4/3``, which must print ``critical charge not held by its direct runs``
     - by value on both kits, in the ``make signoff`` of the ``make test`` of ba0e8c9. The bisection brackets a thousand times low, 0.0868 fC and 0.0772 fC on sg13g2. Less 1 fC is no charge, so the lower run is not made, and the direct run at 1.087 fC, converted by its own writer, does not cross
