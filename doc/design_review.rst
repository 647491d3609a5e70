Design review
=============

We keep here what each review of the plan found and where the project shows that the fix holds. A row says "not built yet" where the part that will carry the fix does not exist, and that part stands in ``signoff/pending``.

First review
------------

The eleven findings of the first review (Design review of the Jetcor plan) with the test or run that covers each.

====== ======================================= ==========================================================================
id     finding                                 covered by
====== ======================================= ==========================================================================
DR-1   our extraction may differ from signoff's ``tests/netlist.test``, ``netlist-dr1-*``: our Magic extraction of inv_1 and
                                               nand2_1 against ``signoff extract``, same devices and sizes, every net
                                               within 1%. ``netlist-compare-over`` shows a net 1.02% off is reported.
DR-2   path decks sensitise another side state not built yet: timed paths (``jetcor:unbuilt:paths``)
DR-3   the CI sample cannot stand in for the    ``make test``: the sample is characterised afresh into ``build/models``,
       committed libraries                     ``make lib-from-models`` writes every other cell from ``models/``, and
                                               ``[[rebuilt]]`` compares ``lib/`` with the merged typical libraries.
                                               While the library holds only the two sample cells, every cell is fresh
                                               in CI and only the fault builds write from ``models/`` alone.
DR-4   the Q-in-pC fault agrees with itself    not built yet: critical charge (``jetcor:unbuilt:qcrit``)
DR-5   the sg13g2 template grid does not fit   ``tests/libhead.test``, ``libhead-grid-sg13g2-inv8`` reads inv_8's own
       inv_8                                   loads to 2.4 pF; ``libhead-grid-sky130-ss`` reads the ss grid. The fit and
                                               the writer take each cell's own grid (``jetcor/cli.tcl``, ``kit_grid``).
DR-6   a corner that misses the kit median      not built yet: no slow or fast corner is written. The fast sky130 corner
       would still be written                  stands in ``signoff/pending`` with the probe's 23.6% median.
DR-7   two faults had no path to fail by value the nand2 sense fault is caught by signoff's liberty senses item only (by
                                               structure); the arcs check cannot simulate nand2 under the stated sense
                                               and errors. A catch by value waits for the timed paths
                                               (``jetcor:unbuilt:fault_nand2_value``). The inv_8 fault is not built yet.
DR-8   strike decks keep the launching edge     not built yet: strike decks (``jetcor:unbuilt:qcrit``)
DR-9   one serial session per cell and corner   one ngspice session per arc and corner, one make job each
       is too slow                             (``jetcor/cli.tcl rules``); stop times follow the last point's delay and
                                               slew (``jetcor/deck.tcl``). Wall times are in ``reports/typical.md``.
                                               Refinement where the surface bends is not built yet.
DR-10  fault builds would repeat the            both writer faults build with ``make lib-from-models SAMPLE_TYPES=``,
       characterisation                        Liberty from the committed model files and no ngspice run.
DR-11  long sessions keep every transient       ``tests/method.test``, ``deck-1``: every run is followed by
       in memory                               ``destroy all``, and only the related input, the output and the input
                                               source's current are saved. Sessions run under ``make -j`` with the core
                                               count.
====== ======================================= ==========================================================================

Second review
-------------

Three cases found by reading the plan. Each was run as the shortest simulation that shows it.

Case 1, CI never runs the critical-charge gate
    Holds for the plan. Rule for the part: CI runs the bisection and both direct runs on the unpatched typical paths of both kits, fails on a miss or a missing result, and counts their time in the CI budget. The critical-charge part is not built yet, so the case stands in ``signoff/pending`` as ``jetcor:unbuilt:qcrit_in_ci``.

Case 2, one non_unate group gives xor2 and mux2 S the wrong sense's delay
    Holds for the plan. A probe of xor2_1 A to X at the fastest slew and 6.2 fF on sky130 tt_025C_1v80 (one session per arc, ``jetcor/cli.tcl arc``) gave an output fall of 69.5 ps on the negative arc (B at 1) and 164.6 ps on the positive arc (B at 0). One non_unate group would time the negative arc at 164.6 ps. Our Liberty writer writes one unconditional group per related pin and sense, each the slowest state of its own sense, and never non_unate. ``tests/method.test``, ``liberty-5``, holds xor2 to two groups per pin, one of each sense. xor2 is not in the written library yet (``jetcor:unbuilt:unate_split`` until it is built and signed off).

Case 3, critical charge is found for one undefined resting state
    Holds for the plan. A probe of sky130 inv_1 at tt_025C_1v80 with 5 fF of load and a strike of eq (1) with tau_a 200 ps and tau_b 50 ps: with the input at 0 the output held by the PMOS fell past VDD/2 between 40 and 45 fC; with the input at 1 the output held by the NMOS rose past VDD/2 only between 80 and 100 fC. Rule for the part: the bisection and the direct runs run with the launching pin at 0 and at 1, each with its own strike polarity and resting rail, both charges are reported and the smaller is the path's critical charge. Not built yet (``jetcor:unbuilt:qcrit_both_levels``).

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` and a ``[[fault]]`` entry in both library configurations, built with ``make lib-from-models SAMPLE_TYPES=``. What caught each in the ``make test`` run of 2026-12-20:

=================================== ============================================= ============
fault                               caught by                                     kind
=================================== ============================================= ============
tau written in ns as ps             signoff arcs, inv_1 delay A to Y fall, about  by value
                                    1000 times the ngspice delay on both kits
nand2 given positive_unate          signoff liberty, nand2_1 senses: four arcs    by structure
                                    go against the function. signoff arcs cannot
                                    simulate nand2 under the stated sense and
                                    errors, which is no catch
=================================== ============================================= ============

The nand2 fault has no catch by value until the timed paths are built, and stands in ``signoff/pending`` as ``jetcor:unbuilt:fault_nand2_value``. The other three faults of the plan wait for nor3_1, inv_8 and the critical-charge part.
