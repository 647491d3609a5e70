# Jetcor

Jetcor characterises the standard cells of sky130_fd_sc_hd and sg13g2_stdcell in ngspice, fits the logical-effort model d = τ(p + g·h) to every arc, and writes Liberty from the fit alone. The Liberty is held to fresh ngspice runs and to the kit's own tables by `signoff`. The method is Tcl that runs in `tclsh` or OpenSTA's `sta` shell (`package require jetcor`), with SPICE deck templates, a Magic extraction script and a Makefile.

Built so far: the seven cells (inv_1, inv_8, nand2_1, nor3_1, a21oi_1, mux2_1, xor2_1) of both kits at three corners each, on grids refined where the measured surface bends and held to direct runs at held-out points, both as written tables and as the model file played back. A corner is written only where signoff's kit median passes at it.

| library | corners written | corners left out |
|---|---|---|
| sky130_fd_sc_hd | tt_025C_1v80, ss_100C_1v60 | ff_n40C_1v95, kit median over its 10% bound (`reports/sky130_fd_sc_hd.md`) |
| sg13g2_stdcell | typ_1p20V_25C, slow_1p08V_125C | fast_1p32V_m40C, a timed path over its 10% bound (`signoff/pending`) |

Yosys maps a 4-bit adder with the written libraries, `sta` times it, a chain of all seven cells and the reference paper's 2-NAND chain, and every timed path is exported with `write_path_spice` and simulated in ngspice stage by stage, with its off-path load gates at the levels the design gives under a vector that sensitises the path (`make paths`). The same paths are timed again with the kit's own Liberty of each corner as a study beside ours. The kit's own sky130 netlists run at every point of the corner decision's reference tables (`make plain`), which shows how much of the fast corner's miss lies between the kit's tables and the kit's own netlists and models.

The flip-flops that the locked cell lists now name (sky130_fd_sc_hd__dfxtp_1, sg13g2_dfrbp_1) are not built yet and stand in `signoff/pending`.

Release 0.2 has begun with the pulse-generation tables: every cell of both kits at the typical corner, struck on every net that a drain or source touches, under every input vector, at each kit grid load and a fixed charge list from 1000 fC down to the first charge that does not upset the output (`make pulse`, `models/KIT/CORNER/CELL.pulse`). Below that break each load's onset, the least charge that upsets, is bisected to 1% or Q_s/20, and charges are added just above it and geometrically beyond. The lookup reads zero below each load's threshold, where the square of the width, linear in Q through the load's two least upsets, reaches zero, and between two loads it takes the threshold from a monotone cubic in load through the thresholds of the loads around them and of knots between them. Every interval between two loads is probed at its middle load at 1.005 times that threshold and at four other charges, a load is added where a probe misses, and the intervals beside it are probed in turn, each round judging the earlier probes again, until no probe misses. A table with an interval left unprobed is left out. Once the probes settle, every interval gets knots at its thirds along ln C, each run at 1.001 to 1.01 times the threshold read there, whose two least upsets give a threshold of its own. A knot more than 0.02% from its reading gets knots at the thirds of the gaps beside it, two levels deep, and the probes are judged again, with rounds of their own where one now misses. Every interval between two neighbouring runs of a load, near the onset as well as between listed charges, is checked by a run at its middle charge, which is kept, and its halves checked in turn, where the straight line in ln Q misses it by half the held-out bound. Where the onset leaves the charge list between two loads, the load where the largest charge just upsets is bisected and tabled. Each table is held to 40 held-out points of its own within 5% or 2 ps, the specification's bound, a quarter of them in the last load interval, and to fixed cases, those of the review of the onset tables and those found later between a table's runs, and a cell that misses one is left out of every transient analysis. Four are left out now and stand in `signoff/pending`. sky130 mux2_1 ran out of probe rounds on one struck node with intervals unprobed. sg13g2 inv_8, sg13g2 mux2_1 and sky130 xor2_1 miss fixed cases from our run at 1.002 to 1.005 times the threshold read (method notes, Loads between the grid). The six points just above the threshold between two loads that missed the tables before by 5.6 to 8.5%, on sky130 inv_1, nand2_1 and a21oi_1 and sg13g2 nor3_1, are fixed cases and pass, the worst by -3.10%. Each upset records its width, amplitude and the transitions of its leading and trailing edges. Widths and transitions are written to 0.01 ps and amplitudes to 0.1 mV, so `make pulse` in a fresh clone reproduces a committed table byte for byte, as every `make test` shows for inv_1 of both kits. A strike on the first stage of every typical path is carried to its end by eq (2) of the reference paper, by a second model that carries both edges with the fit's delays, and by ngspice on the path decks. They are compared with no pass mark, beside the paper's Table 3, whose rows are bisected into the regime where eq (2) attenuates (`make study`, `studies/KIT/CORNER/DESIGN.strike` and `nand2_chain.table3`). Every typical path of the adder and the seven-cell chain on both kits has its critical charge, the least charge on its first stage for which its end crosses VDD/2. It is found by bisection with the launching input at 0 and at 1 and held by direct runs in a fresh ngspice (`make qcrit`, `studies/KIT/CORNER/DESIGN.qcrit`). Every `make test` bisects one path a kit afresh against its committed figure, holds every other path's committed figure by its direct runs, and fails where a committed path is no longer the path just timed. Beside it stands the model's own critical charge, bisected on the pulse table and eq (2) at each run. Everything else of the specification stands in `signoff/pending`.

## Set-up

On a machine with the tools below and `$PDK_ROOT` holding sky130A and ihp-sg13g2:

| command | what it does |
|---|---|
| `make` | the main job: netlists, three ngspice sessions per arc and corner (kit grid, two refinement rounds with the held-out points) started longest first, fit, `models/`, Liberty, the merged library of every written corner in `lib/`. A session that fails runs once more with windows three times as long and says so, and the count of such sessions goes to the report |
| `make corners` | the corner decision: signoff's reference check over every corner's library, which must agree with the configurations and `signoff/pending` |
| `make test` | the tests, as `.ci/run` calls them: tcltest suite, the CI sample (inv_1, and nor3_1's arcs from A on the committed model's written grid, of both kits at the typical corners) characterised afresh, Liberty of every other cell and corner from the model files, nor3_1's with its other arcs from its committed model, the held-out gate, the test cases of held-out points, the corner decision, the probe point of the plain study in a fresh ngspice, the timed paths at every written corner with the kit's own Liberty beside ours, the pulse tables of inv_1 of both kits afresh with their onsets, probes, boundary loads, checks between listed charges, knots and held-out points against the committed ones, the held-out points, fixed cases, probes and checks of every committed table judged again from its file and its fixed cases held to the case files, the strike's hand calculation, a second simulation of the committed nand2_1 table and sky130 nand2_1's stack net struck afresh at one load, the strike deck of one adder path and one Table 3 row a kit afresh against the committed ones with the eq (2) and edge-timing study of every typical path, one row of each kit's Table 3 run again at its committed charge, the critical charge of adder4 path 3 a kit bisected afresh against the committed one, every other typical adder and chain path's committed critical charge held by its direct runs, each committed path held to the path just timed, the bare-capacitor anchor, `signoff run` on both libraries, the pending list |
| `make paths` | mapping, timing (graph-based, and path-based in a fresh sta per path) and the path decks of the adder and the two chains at every written corner, failing on a path past 10% of ngspice; the same paths timed with the kit's own Liberty as a study, and the check of our reading of the kit's tables on the adder at the typical corners |
| `make pincap` | the delay-matched capacitance of every input pin at the typical corners, beside the written one, into `studies/KIT/CORNER/pincap.txt`, which the report reads. Not in `make test` |
| `make pulse` | the pulse-generation table of every cell of both kits at the typical corners into `models/`, one job a cell, longest first: the table session with each load's bisected onset and the charges added above it, the boundary loads, rounds of probes between the loads until none misses (at most eight after the grid, after the knots and after each repair round), the checks between listed charges after every session that adds loads, the knots between the loads and the probes judged again, then the cell's held-out points with at most two repair rounds, each probing the loads it adds, and its fixed cases, each an ngspice session of its own in the cell's run folder |
| `make study` | the strike decks of every typical path of both kits, one ngspice session a path, and each kit's Table 3 of the 2-NAND chain, charges bisected until PW(n0) meets nine targets from the narrowest pulse to four times the chain's largest d (`make table3/LIBRARY`), into `studies/`, from libraries written from the committed models |
| `make qcrit` | the critical charge of every typical adder and chain path of both kits at both launching levels, one bisection session and one direct process a path, after `make paths`, into `studies/KIT/CORNER/DESIGN.qcrit` with the path each was found on; `make qcrit-path/LIBRARY/DESIGN/PATH` bisects one path. `make qcrit-check`, in `make test`, bisects adder4 path 3 of each library afresh and holds every other path's committed charges by their direct runs, one process a path |
| `make plain` | the kit's own sky130 netlists, as shipped, at every point of the corner decision's reference tables at all three corners, one ngspice session an arc and corner, longest first, into `studies/sky130A/plain_reference.txt`; `make plain-check`, in `make test`, runs its probe point again in a fresh ngspice |
| `make report` | the report of each kit in `reports/` with its error histograms, after `make` and `make test` |

## Tools

| tool | used for |
|---|---|
| ngspice | every measurement |
| magic | sky130 cell extraction (`magic/extract.tcl`) |
| tclsh with tcllib, make, patch | the method, its jobs and the planted faults |
| gnuplot | the histograms, pulse-width plots and eq (2) histograms of the reports |
| yosys | maps the designs (`designs/map.tcl`), and reads our Liberty inside `signoff` |
| sta | times the designs and exports their paths (`jetcor/sta_paths.tcl`), and reads our Liberty inside `signoff` |
| `signoff` | the project's sign-off: logic, Liberty, arcs against ngspice, the kit median, rebuilt libraries and planted faults |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `jetcor/` | the Tcl package and its command line (`jetcor/cli.tcl`) |
| `decks/` | SPICE deck templates |
| `designs/` | the adder and the chains of the timed paths, the 2-NAND chain among them, and the Yosys mapping script |
| `magic/` | the extraction script |
| `signoff/` | one configuration per library, its locked limits file, and `pending` |
| `models/` | fitted model files (`.le`), generated by `make`, and pulse tables (`.pulse`), generated by `make pulse` |
| `studies/` | strike files of the typical paths (`.strike`) and Table 3 of the 2-NAND chain (`.table3`), generated by `make study`, the critical charges of the typical paths (`.qcrit`), generated by `make qcrit`, the delay-matched pin capacitance (`pincap.txt`), generated by `make pincap`, and the plain netlist study of sky130, generated by `make plain` |
| `lib/` | the merged library of every written corner, generated by `make` |
| `reports/` | short reports, one per kit, generated by `make report` after `make test` |
| `tests/` | tcltest files, `cases/` (inputs we write), `fixtures/` (inputs from elsewhere), `faults/` (planted-fault patches) |
| `doc/` | the method's settings (`method.md`) and the review tables (`design_review.rst`) |
| `build/` | everything generated; never committed |

## Open items

`signoff/pending` holds one row per open item. Rows keyed `LIBRARY:CHECK:ITEM` are signoff's. Rows keyed `jetcor:unbuilt:PART` are parts of the specification not built yet, `jetcor:case:NAME` a test case in `tests/cases/` that misses, with its measured error, and `jetcor:budget:NAME` a CI share that a step overran, with its measured cost. A missed accuracy figure (arcs, reference, held-out points, timed paths, critical charge) never stands there: `make pending` fails on such a row. A cell whose held-out points miss is left out of the written library instead, and stands as `LIBRARY:liberty:CELL/CORNER/present` with its measured error. A cell whose pulse table misses its held-out points is left out of every transient analysis and stands as `jetcor:pulse:CELL/CORNER` with its worst point.
