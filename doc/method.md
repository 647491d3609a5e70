# Method settings

We characterise each arc in ngspice per corner and fit d = τ(p + g·h) to every slew column of it. The settings below are the method's; none is a limit of the specification.

| setting | value | where |
|---|---|---|
| fit tolerance of a training point | 1% or 0.5 ps, whichever is larger | `jetcor/fit.tcl` |
| segments of a column | as few as hold the tolerance, at most one per interval of the written grid | `jetcor/fit.tcl` |
| refinement threshold | an interval whose linear interpolation is estimated off by more than half the held-out bound | `jetcor/grid.tcl` |
| refinement limits | two rounds, then one repair round, six inserted indices per axis over all three | `jetcor/grid.tcl` |
| inserted points | as many as bring the interval's estimate under the threshold, splitting it evenly on a log scale | `jetcor/grid.tcl` |
| held-out bound | 5% or 2 ps, whichever is larger, at a third of the way along every interval of both axes of the written grid | `jetcor/grid.tcl`, `jetcor/heldout.tcl` |
| input edges | one tran per edge, each from the operating point of its initial input level | `jetcor/deck.tcl` |
| largest time step | 1/20 of the shorter of the input ramp and the output edge of a neighbouring point, and 1/1000 of the window | `jetcor/deck.tcl` |
| settle time after an edge | the ramp, plus 4 times the delay and slew of a neighbouring point, plus 20 ps | `jetcor/deck.tcl` |
| runs of one edge | a run whose output has not passed its far slew threshold by its stop time runs again with the settle time 3 times as long, at most 3 runs, and the last is measured | `jetcor/deck.tcl` |
| retry of a failed session | once, with windows 3 times as long, saying so; the first output is kept as `first.out`, and `make` counts such sessions. A second failure leaves the cell out of its corner, and the job ends non-zero after writing the library of the cells that passed | `jetcor/cli.tcl` |
| input capacitance | charge over swing of the input source at the kit grid's middle slew and load, each edge from its operating point; the largest over a pin's side states | `jetcor/deck.tcl`, `jetcor/cli.tcl` |

## Sessions and refinement

Each arc runs up to four ngspice sessions at a corner, one after another:

| session | points |
|---|---|
| grid | the kit's grid of the cell, and the input charge runs |
| round1 | the points that the first refinement round added to the written grid |
| round2 | the points that the second round added, and every held-out point of the written grid |
| round3 | the points that the repair added, and every held-out point of the repaired grid; empty where round2's held-out points all passed |

A cell's written grid is shared by all its arcs, because the unconditional timing group of a pin holds the slowest of its side states at every point. So each refinement round waits for every arc of the cell and looks at the measured delay and slew surfaces of all of them, both edges, along both axes. Make runs each round as its own rule (`jetcor/cli.tcl refine`). A round that adds nothing leaves its session empty, and no ngspice runs for it.

The estimate of an interval's interpolation error comes from the second difference of each three neighbouring grid values: curvature times the interval's width squared, over 8. An interval that belongs to two triples takes the larger curvature. Splitting an interval into n parts divides the estimate by n squared, so each inserted index goes to the interval whose estimate, so divided, stands furthest over the threshold, until none is over or the six indices are spent.

## The CI sample

`make sample` characterises the sample of `make test` afresh at both typical corners. Every other cell and corner is written from its committed model.

| cell | arcs run | written grid | fit |
|---|---|---|---|
| inv_1 | its one arc | refined as in `make` | τ of the kit and corner, as in `make` |
| nor3_1 | the arc from A, the first input of its function, with its one side state (B and C at 0) | the committed model's, written as each round's grid (`jetcor/cli.tcl model_grid`) | the arc from A and A's input capacitance replace theirs in the committed model, which keeps its arcs from B and C and its τ |

- **Why the grid is given.** A round of refinement needs the measured surfaces of every arc of the cell, and the arcs from B and C no longer run. So round1 runs every point that the committed grid inserts, round2 the held-out points of that grid, and round3 none.
- **Why τ is kept.** The kept arcs hold their segments in units of the committed τ, and a cell has one τ. The fresh arc is written in that τ too, so every arc reads in ps as measured.
- **Last digits.** In `make`, the points inserted in round2 took their windows from neighbours that round1 had measured. Here they take them from the kit grid's, so the arc's figures can move in their last digits. In our run of 2026-12-21 on 2 cores (223 s), inv_1 came out byte for byte as committed on both kits. nor3_1's Liberty at the typical corner lay within 0.0002% of `lib/` on sky130A and within 0.030% (0.048 ps) on ihp-sg13g2, against the 1% or 0.5 ps that `[[rebuilt]]` allows. The held-out gate judges the whole cell again.

## Windows

A point's window comes from the delay and slew of the point measured before it, and the first point of a session has none. It starts from 100 ps of delay and slew, which four sky130 mux2_1 arcs at ss_100C_1v60 outgrow at their first grid point (10 ps, 0.5 fF). A1 to X with A0 and S at 1 has a fall delay of 469 ps there against 169 ps for the rise, so the falling output was still at 1.11 V when its first window ended at 463 ps. The whole session then failed and ran again with every window three times as long. On 2026-12-21 the pair took 5.4 minutes, and one session with the change below 1.8 minutes, on the same machine shared with other jobs.

Each edge now runs again in the same session while its output is short of its far slew threshold at the stop time, with the settle time three times as long, at most three runs. The measurement and its thresholds are unchanged, and a point whose first run reaches that threshold runs exactly as before. In our runs of 2026-12-21 all four sessions (A0 with A1 at 1, A1 with A0 at 1, S in both senses) passed on their first session, each with one edge of point 0 run twice. The fresh `make` of 2026-12-21 (4805 s on 6 cores) ran 402 arc sessions, none of them twice, and wrote every model file and library byte for byte as committed but that cell's, whose four arcs moved in the fourth digit or later with the shorter windows. `tests/method.test` holds the recorded first session of A1 before the change and the new one to point 0 (`window-1`, `window-2`).

## Order of sessions

make starts ready sessions in the order of the rules' `SESSION_ORDER`, longest first within each stage, so that the last sessions to start are short (DR-9). A session's estimated cost is the kit grid's points times their mean window, times the cell's transistors in the kit's netlist and the kit's cost of a step.

| term | value |
|---|---|
| window of a point | its full input ramp plus 420 ps, the deck's first settle |
| cost of a step | 1 for sky130A, 2 for ihp-sg13g2 (PSP through OSDI), from the session times of the typical corners |
| round1 and round2 sessions | the grid session's estimate, since their points are known only after refinement |

## Corners

Each kit has three corner libraries, each from its own Liberty header and each cell's own grid at that corner. A corner is written only where signoff's reference item passes at it, 10% extracted for sky130 and 25% plain for sg13g2 (DR-6). `make corners` runs `signoff run --only reference` on a scratch configuration that lists every corner's merged library, reads each corner's median from that run's report.json and keeps the report and its reference tables in `build/corners/LIBRARY/`. We never compute the median ourselves. The step fails where the decision and the project disagree: a corner that misses must have no `lib` in `signoff/LIBRARY.toml` and a row `LIBRARY:liberty:CORNER/present` in `signoff/pending` that gives its median, and a corner that passes must have its `lib` and no row. `make merge` writes a corner without a `lib` to `build/lib/LIBRARY/left_out/`, where only the corner decision reads it.

**The kit's own netlist.** `make plain` runs the kit's own SPICE netlist of each sky130 cell, as shipped and with no wiring capacitance, with the kit's models at every point of the corner decision's reference tables at all three corners. It takes the grid sessions' deck, thresholds, ramp and parser, one session an arc and corner, and an unconditional group takes its slowest side state at each point, as our writer does. signoff's reference tables index our written grid (the kit's grid with the inserted points), so the plain runs cover the points of ours. At an inserted point the kit's value is one that signoff reads between the kit's grid points. sg13g2 needs no such run, since its netlist is the kit's own. `make plain` at add77ba on 2026-12-21 (1911 s of sessions, 4 jobs on 8 shared cores) gave these medians against the kit's tables:

| corner | netlist | kit median | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | kit's own | 9.49% | -1.1% | -11.4% | -1.0% | -7.9% |
| tt_025C_1v80 | ours, extracted | 7.24% | +11.8% | +1.8% | +10.9% | +2.1% |
| ss_100C_1v60 | kit's own | 19.75% | -8.8% | -27.1% | -9.0% | -22.9% |
| ss_100C_1v60 | ours, extracted | 9.64% | +0.0% | -18.7% | -1.4% | -15.2% |
| ff_n40C_1v95 | kit's own | 13.05% | +15.7% | +3.1% | +22.4% | -4.9% |
| ff_n40C_1v95 | ours, extracted | 20.88% | +27.9% | +17.5% | +32.7% | +4.0% |

- **Why ff misses.** The kit's own netlist is 15.7% slow on cell_rise and 22.4% on rise_transition at ff, where it is within 1.1% at tt. So more than half of the ff rise gap lies between the kit's ff tables and the kit's own netlist and models. Our extracted netlist runs slower than the kit's own by 7.6 to 14.3 points of signed median in every table at every corner. No run here took its wiring capacitance apart from its other differences to the kit's netlist. The corner stays left out, and nothing in the method moves toward the kit's tables.
- **The probe.** The point of the first probe of the miss is inv_1, A fall to Y rise, at ff_n40C_1v95, 122.474 ps and 10.8888 fF. 122.474 ps is the grid's slew between the 20 and 80% thresholds, so the ramp runs 204.1 ps. The plain netlist gives 132.04 ps there. `make plain-check` runs it again in every `make test`, in a fresh ngspice from a deck written apart (a straight ramp from the header's slew thresholds and derate, and measures of its own), and fails past 1% of the study. It took 9 s on 8 cores.

## Playback

The model file is a model that neither OpenSTA nor Yosys reads, so it is held to the held-out points on its own. At every held-out point the model is evaluated directly: each slew column's segments at the point's h, and linear in slew between the two columns around the point. The value is compared with the same direct run as the written table, with the same bound, and a cell whose playback misses is left out as for a table miss. Segment knots lie at training loads, so within a load interval the fitted delay is a straight line in h and the playback agrees with the bilinear table to rounding. The check still reads the model alone, without the Liberty writer and its unit conversion.

## Input edges

Each input edge is its own tran, which starts from the operating point of the edge's initial level. A cell with an inner node that floats in a side state keeps a charge on it that depends on what came before. In sg13g2_mux2_1 with S and A1 at 0, the node between the A1 and S pull-up devices floats. When one tran ran the rising and then the falling edge of A0, the falling edge found that node at what the rising edge had left, and the output fall slew at 18.6 ps and 4.84 fF came out at 39.56 ps. From the operating point it is 41.57 ps, and signoff's run of the same point gave 41.69 ps.

The repair round fits the cell from the runs up to round2, in ps, and checks its held-out points as the gate does. Each point that misses marks the slew interval and the load interval it lies in. A marked interval is split on a log scale into as many parts as bring its share of the bound under the refinement threshold, within what is left of the six indices per axis. The repaired grid then gets new held-out points, and the earlier ones only decided the repair.

The windows of round1, round2 and held-out points come from the measured delay and slew of the nearest grid point that is no faster, and their time step from the output slew of the nearest that is no slower.

## Where we left the plan

- **Segments.** The plan allows three segments per column. On sky130 inv_1 at tt_025C_1v80, three segments missed the tolerance on every column from 282 ps up, by as much as 10.5% at 1500 ps (the output fall delay against load bends like a square root while the input is still moving). We add knots one at a time at training loads, each where it lowers the weighted error most, until the tolerance holds. Fast columns keep one or two segments, so the reported g and p are unchanged in kind. Counts per arc are in the kit reports (`reports/LIBRARY.md`).
- **Inserted points on a log scale, several to an interval.** The plan inserts the midpoint of an interval. sg13g2's first load interval runs from 1 fF to 23.4 fF, and at slow slews the delay rises like the square root of the load there. Two rounds of midpoints can only narrow it to 1 to 6.6 fF. In a development run of sg13g2_inv_1 at typ_1p20V_25C on 2026-12-20, with both edges in one tran, the worst held-out point then stayed 5.87% under ngspice (output rise delay at 225.8 ps and 2.87 fF). The middle on a log scale (the geometric mean of the interval's ends) narrows it to 1 to 4.84 fF with the same number of points, and the same arc's worst held-out point fell to 4.16%. sg13g2_inv_8's first load interval runs from 1 fF to 187.2 fF, and in the same development runs two rounds of one point each left its worst held-out point 6.27% under ngspice (output rise delay at 225.8 ps and 96.1 fF). Splitting an interval into as many parts as its estimate asks for brought it to 2.99%. The two rounds and six indices per axis are kept.
- **Time step.** With a fixed step of 1/1000 of the window, delays moved by up to 6% and slews by up to 80% against a run at 1/20,000. The step tied to the edges, at 1/20, stayed within 0.2% in delay and 0.4% in slew of that run over the 49 grid points of sky130 inv_1 at tt_025C_1v80, at about 0.1 s a point.
- **Stimulus.** Our Liberty carries no driver waveform, whose times would be a kit table. Both kits' edges are straight ramps whose time between the slew thresholds is the slew (sky130's waveform is that ramp, sg13g2 has none). signoff drives a straight ramp where the Liberty gives none.
- **Sessions per arc.** The plan runs one ngspice session per arc and corner. Refinement needs the measured surfaces of all arcs of a cell before the next points are known, so an arc runs up to four sessions. The sky130 model load (about 7 s) is paid once a session.
- **Kit table values.** The plan reads only the headers and index grids of the kit's Liberty. The comparison of the timed paths with the kit's own library has sta read the kit's whole Liberty, and its check reads one table's values, both at run time. No kit value enters our Liberty, fit or model files or any committed file, and the check's tests run on tables of made-up numbers.
- **A repair round.** The plan allows two rounds of refinement. In the run of all 42 cell-corners on 2026-12-20, sg13g2_mux2_1 at fast_1p32V_m40C missed its held-out points after two rounds, A0 to X rise transition at 2022 ps and 8.47 fF 7.13% under ngspice (1.43 of the bound). The miss lies in the kit grid's first load interval (1 fF to 23.4 fF), where the second difference of three grid values cannot see the bend. The repair round split that load interval and five slew intervals, and the cell's worst held-out point came to 2.88% (0.58 of the bound). Every other cell-corner passed after round2, so its round3 ran no ngspice.

## Timed paths

We time three designs per written corner: `designs/adder4.v`, a 4-bit ripple-carry adder that Yosys maps, `designs/chain_LIBRARY.v`, one path through all seven cells with side inputs on ports, and `designs/nand2_chain.v`, the reference paper's 2-NAND chain (section 4.2, Figure 7) of five nand2_1 with B tied to 1, whose cell the mapping defines as the macro `NAND2`. `make paths` runs all three at every written corner, and `make test` runs it too.

| step | what it does | where |
|---|---|---|
| mapping | `synth`, `abc -liberty` with the classic `map`, `opt_clean`, no generic cell left, `stat -liberty`, and the netlist proven equal to the design with each cell read as its Liberty function | `designs/map.tcl` |
| timing | a virtual clock, the middle slew and load of inv_1's kit grid on the ports, 10 paths of the adder, 2 of the chain and 1 of the 2-NAND chain, `report_dcalc` for every stage, `write_sdf` and `read_sdf` in a fresh sta with no warning | `jetcor/sta_paths.tcl` |
| export | `write_path_spice` against our subcircuit file, whose cells pull their bodies in with `.include` | `jetcor/pathdeck.tcl` |
| path-based timing | each path again in a fresh sta with every other input arc of its stages disabled, and `report_dcalc` of every stage under it | `jetcor/sta_paths.tcl` |
| load gate levels | a vector of the design's other inputs that gives every stage its state, and the levels it gives the other inputs of each off-path load gate | `jetcor/logic.tcl` |
| deck | side inputs set again, load gates at the design's levels, loads added, wires at 1 ohm, nodes renamed, measures written | `jetcor/pathdeck.tcl` |
| gate | sta's arrival within 10% of ngspice on every path, and a failure of the step on a miss | `jetcor/cli.tcl paths` |
| kit library | every path timed again with the kit's own Liberty of the corner, graph-based and path-based in one sta, and on adder4 at the typical corner its table check | `jetcor/kitpaths.tcl`, `jetcor/sta_kit.tcl` |

- **Side inputs.** Each stage's side inputs take the state whose delay the library wrote for the timed arc. Where a pin has several states of one sense, it is the slowest by the model at the stage's slew and load. The deck's edges follow from the cell's function under those states, and a state that does not sensitise the pin fails before ngspice runs.
- **Traps of write_path_spice in OpenSTA 3.1.0.** It takes an X card's last word as a subcircuit to find, so our cells pull their bodies in with `.include`. It leaves the end port without its load, so the wrapper adds the `set_load`, and it gives any open fanout pin its Liberty capacitance. Its wires are 1e-4 ohm resistors, on which the PSP models of sg13g2 fail their operating point, so the wrapper makes them 1 ohm. Its includes are relative to the deck's folder. Its side inputs come from the function alone and are set again.
- **Mapping.** `abc`'s default script ends in `&nf`, which crashes on a library with no buffer cell, so we map with the classic `map`.
- **Pessimism of sta.** OpenSTA has no path-based analysis. At each pin it takes the worst slew of any arc into it, so a stage whose side input carries the port's slow ramp passes that slew on. We time each path again twice. sta times it in a fresh process with `set_disable_timing -from PIN -to OUTPUT` on every other input of each stage and `report_checks` through the path's pins and edges. Our tables time it from each stage's state at the slew its driver gives on the path. The gap to the graph-based arrival is sta's, not the library's, and the gate stays on the graph-based arrival.
- **Two path-based figures.** In the `make test` of 2026-12-20 they agree on every adder path and differ only on the chains, whose a21oi_1 B1 and mux2_1 A0 stages have several side states of one sense. There sta reads the unconditional group, whose every table holds the slowest state at each point, and our tables read the one state the deck runs. The largest gap is 0.37% of the ngspice delay, on the sg13g2 chain path from `nand2_B` at slow_1p08V_125C. A test holds the two within 0.1 ps on adder4 path 5 of sg13g2_stdcell at typ_1p20V_25C, 853.76 ps.
- **Load gates.** write_path_spice ties every other input of an off-path load gate to 0. We search the design's inputs other than the launching one in counting order, from all 0, for the first vector under which every stage has its state and every load gate pin holds one level whether the launching input is at 0 or at 1, and set those pins to it. A search with no such vector fails the path, and so does a design with more than 16 free inputs.
- **SDF.** `write_sdf` gives the two B to X arcs of xor2 one IOPATH each without a condition, and `read_sdf` then gives both the same rise value. We read the SDF back for its warnings and count only, and never time from it.
- **The kit's own library.** We time the same mapped netlist under the same `constrain` with the kit's shipped Liberty of the corner, in one sta per design and corner. Each path runs from the same startpoint and edge through both pins of every stage with their edges (`-rise_through`, `-fall_through`) to the same endpoint and edge, since the kit's own worst paths may differ. All paths are timed graph-based first, then path-based one by one, with `set_disable_timing` on every other input arc of the path's stages and `unset_disable_timing` after it, and path 1 must time as before at the end. The report puts both kit arrivals beside ours against the same ngspice figure, with each design's mean and worst signed error of the four. It is a study with no bound. A stage whose kit cell has no arc for its pins and edges, or none whose `when` holds under the stage's side state, is named in place of the kit figure.
- **Kit table check.** On adder4 at each kit's typical corner we take the first stage of path 1 whose kit cell has exactly one timing group for its pins and edges, so that report_dcalc prints that group's table alone. We read that table's `index_1`, `index_2` and `values` from the kit's Liberty at run time, and interpolate it bilinearly at the slew and load report_dcalc prints, from the end interval beyond the grid as sta does. It must lie within 0.1 ps of report_dcalc's delay. A miss, a missing table or a value that is not a number fails `make paths`. The kit runs add 14.5 s of one core over the twelve designs and corners of `make paths`.

## Delay-matched pin capacitance

`make pincap` measures, at the typical corner of each kit, the plain capacitor that gives an inv_1 driver the same delay as a real input pin. signoff holds the written capacitance, charge over swing, only within a factor of 1.35, and a path stage into a real gate ran 15% faster than into a capacitor of the gate's Liberty capacitance (P-5). The study has no pass mark, and the written capacitance keeps its method. It writes one study file a kit, `studies/KIT/CORNER/pincap.txt`, from the committed models, and the report reads that file. `make test` does not run it (R6-4).

| setting | value | where |
|---|---|---|
| driver | the kit's inv_1, fed an ideal ramp shaped as the arc sweep's at the middle slew of inv_1's kit grid | `decks/pin_match.sp` |
| pin | side inputs in the first side state of the pin's arcs, output at the middle load of the cell's own kit grid | `jetcor/pincap.tcl` |
| delay | the ramp's input threshold to the pin's output threshold, one tran per pin edge from the operating point | `jetcor/pincap.tcl` |
| sweep | plain capacitors at 12 a decade from half the smallest written capacitance to twice the largest, read linearly between the two around the pin's delay | `jetcor/pincap.tcl` |
| check | nand2_1 A rise, the matched capacitor in a fresh ngspice, within 0.5% of the pin's delay | `jetcor/pincap.tcl` |
| study file | the run's facts, the check, and each pin edge's written and delay-matched capacitance and delay, written before a miss of the check fails the step | `jetcor/pincap.tcl` |

- **Sessions.** Each cell's pins are one session and the plain capacitors another, eight a kit. A session holds all its circuits in one netlist, and each run gives the ramp to its own driver alone through a controlled source. A deck that switches circuits with `.if` fails on sky130A, whose model library leaves parameters of unused models undefined, and circuits loaded one after another in a session took 20 to 30 s a load after the first. Every idle circuit is computed in every run, which is why no session holds more than one cell.
- **Results.** In `make pincap` of 2026-12-20 on 8 cores, sky130A took 110 s and ihp-sg13g2 28 s. The committed study files come from the `make pincap` of 2026-12-21 on 2 cores, 72 s in all, and give the same figures as below. The delay-matched capacitance came out under the written one on every pin edge but sky130 xor2_1 B rise (+4.4%). On average it was 10% under on sky130 pin rise and 20% on pin fall, and 24% and 27% under on sg13g2. On sg13g2, 18 of 30 pin edges have a written capacitance more than 1.35 times the delay-matched one. The tables per pin and edge are in `reports/LIBRARY.md`.
- **Why they differ.** We read the gap as Miller charge, which no run here separated. The written capacitance takes the whole charge of the input swing, the charge of the output's move through the gate-drain overlap included. At the middle load the output moves late, so much of that charge would arrive after the pin has crossed its threshold, where the driver's delay no longer sees it.


## Pulse generation

Release 0.2 starts from the pulse-generation tables of the reference paper (Quantitative Approach for Transient-Faults Susceptibility Analysis in Combinational Circuits, section 3, Table 1 and Figure 3). `make pulse` writes `models/KIT/CORNER/CELL.pulse` for the seven cells of both kits at tt_025C_1v80 and typ_1p20V_25C, one ngspice session a cell, and each file says in its first line that it is generated.

| setting | value | where |
|---|---|---|
| strike | eq (1) of section 2.2 as an `EXP` current source with I1 = 0, I2 = Q/(τa − τb), τ1 = τb, τ2 = τa and one delay t0 = 100 ps for both exponentials; t0 = 0 is refused | `jetcor/strike.tcl` |
| τa and τb | 200 ps and 50 ps on both kits, stated inputs (second review, case 3), written into every table | `jetcor/strike.tcl` |
| charge | given in fC and turned into coulombs in `jetcor::strike::coulombs` alone | `jetcor/strike.tcl` |
| direction | from the diffusion of the struck net in the netlist we simulate: n toward ground, p toward the supply, one entry each for a net with both | `jetcor/strike.tcl` |
| struck nets | every net that a drain or source touches, but the supplies and the inputs, which the bench holds with ideal sources | `jetcor/pulse.tcl` |
| bias | every input vector, each input at its DC level | `jetcor/pulse.tcl` |
| loads | the cell's kit grid loads at the corner | `jetcor/pulse.tcl` |
| charges | 1000, 500, 300, 200, 100, 50, 30, 20, 10, 5, 3, 2 and 1 fC, four a decade, run from the largest down | `jetcor/strike.tcl` |
| time step | 2 ps; the hand calculation runs at the largest step of any strike deck, 10 ps since the path decks | `jetcor/strike.tcl` |
| window | 2 ns after t0 for every run; an output not back within 10 mV of its rail runs again with a window twice as long, at most three times, and then fails the cell. The deck judges the return on the full value and prints six digits, so the parser lets a final level within half a printed digit of 10 mV stand as the deck judged it | `jetcor/pulse.tcl` |
| judging a run | upset where the output's extreme over the whole window passes VDD/2; only then the width between the first and the last VDD/2 crossing, which must exist; amplitude the extreme's distance from the output's resting rail; the last time point must equal the stop time | `jetcor/pulse.tcl` |
| edges | each upset's leading and trailing edge transitions between the kit's slew thresholds, read from the kit's Liberty (20 and 80% on both kits), the near threshold of each edge toward the resting rail. Where the extreme stops short of an edge's far threshold, its time from the near threshold to VDD/2 is scaled to the thresholds' span | `jetcor/strike.tcl` |
| resolution | widths and edge transitions written to 0.01 ps and amplitudes to 0.1 mV, fixed rather than in significant digits, in the pulse tables and the strike files | `jetcor/strike.tcl` |
| early break | inside the session, the first listed charge of a load that does not upset ends that load's listed runs. The onset is then bisected below it, see the next section | `jetcor/pulse.tcl` |
| threshold | a load's threshold is where the square of the width, linear in Q through the load's two least upsets, falls to zero, and at least its break. Where the load has one upset, or the width does not grow above the least, the least upset is the threshold | `jetcor/pulsetable.tcl` |
| lookup | zero below a load's threshold. From the threshold through the least upset to the next run the square of the width is linear in Q. Every other quantity holds the least upset's value below it. Between two higher runs, and for every other quantity above the least upset, linear in ln Q. Between two loads the threshold is the monotone cubic of Fritsch and Carlson in load through the thresholds of the unbroken run of records around them that upset within the list, each load is read at the same Q/threshold, and the two values are linear in load. A record read above its largest run extends the square of the width linear in Q through its threshold and that run. Past a boundary load, toward the load that does not upset within the list, zero. An error outside the charges and loads, and above the onset where only one of two loads upsets within the list and no boundary load lies between them | `jetcor/pulsetable.tcl` |

- **One session a cell.** Each struck net and diffusion has its own strike source in a copy of the cell's netlist, whose charge parameter is 0 except in its own entries. The control block sets each entry's input levels with `alterparam`, and loops over the loads and the charges with `foreach`. The early break is a `break` out of the charge loop. make starts the sessions longest first, by entries times loads at a cost per run of each kit taken from the first whole run.
- **The parser judges again.** The session prints the extreme, the first and last time points and the return of every attempt, and the crossings only of an upset. The parser decides each upset again from the extreme, and fails the cell on a run that stopped early, a missing or garbled value, a width where the output did not pass VDD/2, an upset without a width, a load whose runs end with an upset before the last charge, and a run below a charge that did not upset. That last case is the premise of the early break, that the amplitude grows with Q, and it fails rather than being read as a second break.
- **Amplitudes past the rails.** At 1000 fC the peak strike current is about 3 mA, and outputs swing well past the opposite rail before the junctions clamp them. sky130_fd_sc_hd__inv_1 with A at 0 and Y pulled down at 0.5 fF reaches 3.23 V below its 1.8 V rail. The amplitude is the measured excursion and is not clipped.
- **The stack net of sg13g2_nand2_1.** It touches n-diffusion only, so it is only ever pulled down. It is sensitive at A=1 B=0, where the A transistor joins it to Y. It is sensitive at A=0 B=1 too, from 300 fC at the three smallest loads: the strike pulls it far enough below ground that the A transistor, gate at 0 V, turns on and pulls Y down. sky130's stack net does the same at 1000 fC.
- **Edges.** The session echoes each upset's crossings of its near and far slew thresholds on both edges, the leading edge's first and the trailing edge's last, and the parser turns them into transitions. A far crossing that is measured where the extreme does not pass the threshold, or missing where it does, fails the cell. Near the onset a pulse can cross VDD/2 without reaching its far threshold, and there the ramp through the near threshold and VDD/2 stands in. sg13g2's 2-NAND chain at 50 fC with a at 1 peaks at 0.613 V at n0, short of 0.96 V, and its edges come out at 168.34 and 229.50 ps that way.
- **Resolution.** Release 0.2 wrote widths and amplitudes in six significant digits. A fresh clone's `make pulse` then gave 3.08612e-09 V where the committed table held 3.08613e-09 V, on two entries of sky130 a21oi_1 that never upset. Two hosts' runs had agreed on every other value to 0.001 ps and 0.01 mV, so the files now hold 0.01 ps and 0.1 mV, ten times coarser and fixed, and a nanovolt is 0.0000 V.
- **Determinism.** Two `make pulse` runs in fresh clones on 2026-12-21, 892 s with JOBS=5 and 870 s with JOBS=4 on 8 cores, wrote byte-identical tables for all 14 cells. The first kept the widths and amplitudes of all 4457 upsets of release 0.2's tables within the new resolution, so adding the edges changed no width. With the onsets and held-out points, a second `make pulse` in a fresh clone of f561be4 (2764 s with JOBS=4) wrote all 14 committed tables byte for byte. The committed tables come from a run of 879acc8, whose run counts and held-out verdicts we wrote again with the code of f561be4 (its mended skipped count, and its bound held on the unrounded error, which changed no verdict), so the two runs agree on every bisection, added charge, held-out point and repair.
- **Second simulation.** It reads the committed nand2_1 table, since CI no longer makes that table afresh (R6-4). The issue names sky130 nand2_1 at A=1 B=1 with the output pulled down. Y rests at 0 V there, so a pull-down never upsets it and the entry has no charge above its break. We run the pull-up of Y at that bias instead, the entry that upsets, at the middle load and the second listed charge above the break. The fresh deck takes the same 2 ps step, so its time points follow the session's up to the session's stop time and the widths agree to the printed digits. It measures both edges' threshold crossings with its own lines too, and holds the table's transitions within 1% or 1 ps, which catches the leading and trailing edges exchanged.

Release 0.2 in CI (T-4): at most 420 s of the 2400 s on 2 cores, which stood at 1871 s before it in the `make test` of cd8f452. The line was set from one probe a kit on 2026-12-20 of ten nand2_1 in series, each loaded by another, struck at the first output over a 4 ns window: a run costs 0.62 s on sky130A and 0.73 s on ihp-sg13g2 at a 10 ps step, against 1.7 s and 2.7 s at the 2 ps step of the pulse tables. The strike decks therefore take the 10 ps step that their crossing decisions need, and the hand calculation and the anchor run at that step. A run of the hand calculation's deck at 10 ps on 2026-12-20 moved the node within 0.065% of Q/C and integrated Q within 0.1%. In the `make test` of ba0e8c9 on 2 cores (1652 s in all, and 1654 s for the whole `.ci/run` on a clean clone) the pulse tables took 63 s, the strike decks 21 s and the critical charges of the 24 adder and chain paths 288 s, against the 330 s the probe gave them: 63 + 21 + 288 = 372 s of the 420 s. The bisections and direct processes of those paths summed 562 s of single-core time, 364 s on sky130A, where each fresh process loads the models for about 6 s, and 198 s on ihp-sg13g2. The faults check runs one path's critical charge twice a kit for the Q-in-pC fault, and `make signoff` took 459 s there against 447 s in the `make test` of 026b973.

## Pulse tables at the onset

Width rises from zero to hundreds of ps within one interval of the charge list above each load's break, and that interval decides both the model's critical charge and the integral over Q of the latching issue. Release 0.2's tables read it by a straight line in ln Q from the break's zero to the next listed upset. So each table session now finds each load's onset and tables the interval above it, and each table is held to points it was not built from.

| setting | value | where |
|---|---|---|
| Q_s | 5 fC on both kits, a stated input (`qs_fC` of each kit) | `jetcor/kit.tcl` |
| onset | the least charge that upsets at a load, bisected at the arithmetic middle between the listed break and the last listed upset, until the two ends lie within 1% of the lower end or Q_s/20 (0.25 fC), whichever is smaller, at most 24 steps | `jetcor/pulse.tcl` |
| break | the largest charge run that did not upset, the bisection's lower end | `jetcor/pulse.tcl` |
| added charges | 3 just above the onset, at 1, 2 and 4% over it and below the largest listed charge, then 4 geometric in each of the first 2 listed intervals above it, the first from the onset to the next listed charge. A charge that lands on a run the record already has, to the deck's six digits, is kept once | `jetcor/pulse.tcl` |
| held-out points | 40 a cell from seed 25 (Park and Miller's generator written out in Tcl), after the probes of the next section. 10 lie inside the last grid load interval and 30 below it, and half of each part in the band between the two onsets of a load interval and half above it, each at a load uniform inside the interval and a charge geometric in its range, written to the deck's six digits. A part with no interval of two onsets gives its share to the other. The first draft drew 10 a cell, 5 in the band | `jetcor/pulsepoints.tcl` |
| judging a point | ngspice's upset verdict must equal the lookup's, and its width lie within 5% or 2 ps of the lookup's, whichever is larger, the specification's bound. No class of points has a wider one | `jetcor/pulsepoints.tcl` |
| repair | at most 2 rounds. A point in the band, or whose verdict differs, adds its load to its entry with its own onset and charges. A point above the band adds a run at each of its two loads at the charge where the lookup read that load, and its load if it misses again. Each repair draws new points beside it, and the point itself is held out no longer | `jetcor/pulsepoints.tcl` |
| a cell that still misses | its table is written and committed, no transient analysis reads it (`jetcor::pulsepoints::usable`), and it stands in `signoff/pending` as `jetcor:pulse:CELL/CORNER` with its worst point. CI fails on a miss that is not listed there | `jetcor/cli.tcl` |

A point for which a repair added its load or runs was met by changing the table, so it is held out no longer, and the points drawn beside it stand in its place.

- **Q_s.** The reference paper (section 2.2) takes R(Q) = exp(-Q/Q_s)/Q_s from its reference 3 and gives no value. No measured collection slope of either kit is on this machine. We state 5 fC for both kits, the figure of case N-2 in the design review of release 0.2, where it sets the onset's resolution. The latching issue integrates over R(Q) and names Q_s and Q_max per kit with their source. If its Q_s/20 falls below 0.25 fC, the tables are bisected again.
- **Bisection in the deck.** The bracket lives in control variables, since each run destroys the plots and the vectors made in them. The deck echoes each middle to six digits and the parser replays the bisection against the deck's verdicts, so a bracket whose two ends agree, a step too few or too many, or a middle off its place fails the cell.
- **Two intervals.** The first draft added charges only up to the next listed charge. Where the onset lies just below a listed charge, that interval is short, and sky130 inv_1 with A at 0 missed held-out points by 8 to 15% at 50 to 90 fC between 3.6 and 9.5 fF, where width still rises from 70 ps to 530 ps across the next interval from 50 to 100 fC. With the second interval the cell passed all 10 points with no repair.
- **Charges above the band.** At 180 to 300 fF and 500 to 1000 fC sg13g2 nand2_1's widths of 1.7 to 2.4 ns grow faster than ln Q, so lines in ln Q read them 5 to 9% short, and adding the point's load did not help. A run at each of the two loads at the charge the lookup read mends it.
- **Held-out points in a session of their own.** Their loads and charges come from the onsets the table session finds, so they run in a second ngspice process in the cell's run folder after it, as does each repair round. The plan had them in the same session.
- **One window a run.** Every run starts from the 2 ns window, so that no run depends on the runs before it. Release 0.2 carried the window a run needed to the next run of its entry. A probe of sg13g2 nand2_1 on one core on 2026-12-21 took 192 s that way against 199 s with a fresh window, with 16 against 169 runs needing a longer one, since the carried windows make the later runs longer.
- **A left-out cell in the transient analyses.** A path whose first stage's table is left out keeps its critical charge and its direct runs and has no model figure. Its eq (2) study fails, since its strike charges come from the table.
- **CI share (R5-5).** The step had 120 s on 2 cores. We ran `make pulses` and `make strikes` twice each, alternately, on 2 cores by taskset on an otherwise idle host, in the trees of two clean-clone CI runs, one of 16c2fd2 before this change and one of c6f94bd with it (2026-12-21). `make pulses` took 74.3 and 74.4 s before and 223.8 and 234.9 s after, and `make strikes` 44.2 and 33.0 s before and 69.3 and 55.7 s after, with the refined charges of each strike deck. The change costs about 155 s in `make pulses` and 24 s in `make strikes`, about 180 s in all, 60 s past its share. sg13g2 nand2_1 alone runs 933 table runs, 18 points and two repair rounds in about 200 s on one core, and sets the step's length. `make qcrit` was not measured apart; its model now bisects in Tcl, with no ngspice run. The whole `.ci/run` of c6f94bd took 2240 s (`make test` 2238 s) while up to six other ngspice jobs ran on the host, so its step times do not measure the change either.
- **Between two loads.** Where one load upsets within the list and the next does not, the onset between them lies past 1000 fC. The first tables had 21 such intervals in 11 of 14 tables. The lookup read zero below the lower onset and failed above it, and no point was drawn there. The next section's boundary loads close them.

## Loads between the grid

The review of the onset tables ran 120 points at off-grid loads in decks of its own and found 8 past 5% or 5 ps, every one short, and one wrong verdict (Repairs from the review of the onset tables, R6-1 and R6-2). The worst lay where an entry's onset moves steeply between two grid loads, which ten held-out points a cell rarely reach. So every load interval is probed, the load where the onset leaves the charge list is bisected, the draw of held-out points is four times as large, and the review's points are fixed cases.

| setting | value | where |
|---|---|---|
| probes | in each interval of two neighbouring records of an entry with an onset at both loads, runs at the geometric middle load at 0.98, 1.005, 1.02, 1.5 and 3 times the threshold that the lookup gives there. A charge past the largest listed charge or below the least is not run | `jetcor/pulseloads.tcl` |
| judging a probe | as a held-out point, against the table as it stands in its round, and again at the start of every later round while it passed and still lies at the middle of an interval. The threshold between two records bends with the records beside them, so a load added two intervals away moves it. A probe that misses when judged again adds its load in that round, and where the rounds have run out its load is added without probes | `jetcor/pulseloads.tcl` |
| rounds | each round probes every interval with no probe at its middle, so round 1 every interval and each later one the intervals beside the loads that the round before added. Where one probe of an interval misses, its middle load is added to the entry with its own listed charges, onset and added charges. Rounds go on until no interval is left unprobed, at most 8 after the grid's boundaries and 8 after each repair round, whose added loads are probed in turn. The probes stay in the table, each with its round, the lookup it met and whether its load was added | `jetcor/pulseloads.tcl` |
| knots | once the probes settle, in each interval of two neighbouring records whose thresholds lie within the list, at its thirds along ln C. Each knot is runs at 1.001, 1.002, 1.004 and 1.01 times the threshold read there, within the list, in one session a pass. Its threshold is where the square of the width, linear in Q through its two least upsets, reaches zero, held above a charge that did not upset | `jetcor/pulseknots.tcl` |
| knots that stray | a knot more than 0.02% from the threshold read there before it gets knots at the thirds of the two gaps to its nearest record or knot no deeper on either side, one level deeper, down to depth 2. A place with a knot within a sixth of its gap is taken. A knot with fewer than two upsets adds its load as a record, and the intervals beside that load get none. Loads that probes or repairs add after the knots get knots of their own | `jetcor/pulseknots.tcl` |
| threshold between two loads | the monotone cubic in load through the thresholds of the unbroken run of records around them that upset within the list and of the knots among them. Above it each record is read at the same Q/threshold and the two are linear in load | `jetcor/pulsetable.tcl` |
| boundary load | where one load of an interval upsets within the list and the other does not, the largest listed charge is run at the geometric middle of the two until they lie within 1% of each other, at most 12 steps, in a session of its own. The last load that upset is tabled as a boundary load, with its listed charges, onset and added charges | `jetcor/pulseloads.tcl` |
| lookup past a boundary load | zero at every charge of the list, since the largest no longer upsets there | `jetcor/pulsetable.tcl` |
| when | after the table session, and after every session that adds loads (a probe round, a repair), so that every interval has an onset at both loads, at neither, or at a boundary load | `jetcor/pulseloads.tcl` |
| fixed cases | the review's nine points (`tests/cases/pulse_review.csv`) and the points found later between a table's runs (`tests/cases/pulse_cases.csv`), run by every `make pulse` in the cell's last session and judged as held-out points. An earlier deck's width, where the file gives one, is kept for scale only, and the verdict is against our run. A case that misses leaves its cell out. A committed table whose cases are not the files' fails CI | `jetcor/pulsecases.tcl` |
| rechecked from the file | every knot's threshold against its runs, and a table missing a knot that the method places fails CI. Every held-out point and case against the table, every probe whose interval no later load, repair run or kept check changed against its recorded lookup, and every passed check whose two runs are still neighbours. A probe that missed must have had its load added. An interval with an onset at both loads and no probe at its middle leaves the table out, naming the probe of the last round whose added load lies beside it, and fails CI where no such probe is found | `jetcor/pulsepoints.tcl`, `jetcor/pulseloads.tcl` |

Results of the tables as committed. The `make pulse` of 2026-12-22 (JOBS=7 on 8 cores, sg13g2 mux2_1 the longest at 6416 s) made every stage up to the probes. On 2026-12-23 each table of that run was taken on from there with the code that commits it, through the knots, the probes judged again, the held-out points and the cases (`jetcor::pulse::finish`, seven jobs on 8 cores, sky130 mux2_1 the longest at 4346 s). The stages up to the probes are the same code, and no table of that run had a repair, so a table less its held-out points and cases is the state the knots start from. `make pulse` afresh from the grid gave inv_1 and inv_8 of both kits, sky130 nand2_1 and sg13g2 nor3_1 byte for byte as committed (our runs of 2026-12-23). The cases of lines 70 to 94 came after, so sg13g2 inv_8 and mux2_1 and sky130 xor2_1 ran their cases session again alone, which added them and changed nothing else. No held-out point missed, so no table made a repair round.

| kit | entry-loads with an onset | runs made | probes run | probes missed | loads added by probes | knots, their runs | probes after the knots, missed | boundary loads, their runs | held-out points drawn | in the onset band | fixed cases passed | cells left out |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130A | 1014 of 1880 | 61864 | 6668 | 750 | 525 | 3941, 15764 | 820, 135 | 11, 77 | 280 | 140 | 41 of 42 | mux2_1, xor2_1 |
| ihp-sg13g2 | 1039 of 1848 | 59313 | 6898 | 679 | 493 | 3180, 12717 | 40, 4 | 11, 66 | 280 | 140 | 36 of 60 | inv_8, mux2_1 |

- **Rounds.** Every table but sky130 mux2_1 ends with no interval left unprobed. There, after the knots, probes on a_76_199# through n-diffusion between 78 and 99 fF at A0=0 S=0 A1=0, A0=0 S=1 A1=0 and A0=1 S=1 A1=0 missed round after round, each round in the intervals that the loads of the round before made, and rounds 9 to 16 ran out with intervals unprobed. The worst, at A0=0 S=0 A1=0 on 83.3417 fF and 23.4235 fC, reads 101.98 ps against 111.46 ps (-8.50%), and the table is left out with 52 probes named. On the other tables after the knots, 4 probes of sg13g2 a21oi_1, mux2_1 and xor2_1 missed when judged again, and the one round of probes that their loads called for passed. The reports give each cell's probes and misses by round.
- **Points of the tables before.** The 21 points of 42a3971's tables that missed at 5% or 2 ps are fixed cases, lines 18 to 38, and twelve points of those tables that passed there and missed against 4b9816e's tables are lines 39 to 50. Each held-out point and probe of cf48d3f's tables that passed, judged against these tables at its recorded width, passes but three. Two are probes at 7.17398 fF and 81.9374 fC, read between records at 1 and 23.4 fF of sg13g2 a21oi_1 and xor2_1, 5.96% and 5.94% short. The third is a held-out point of sg13g2 mux2_1 at A0=0 S=0 A1=1 on net3, 15.6326 fF and 39.9777 fC in the band, 2.94 ps (7.07%) wide. They are fixed cases, lines 61 to 63, and pass since the knots, lines 61 and 62 at -2.20% and line 63 at -0.65%. Lines 51 and 52, sky130 xor2_1 at 1.766 fF just above the onset, pass.

| kit | worst held-out point in ps | worst in % | nearest its bound |
|---|---|---|---|
| sky130A | nand2_1 A=1 B=1 Y p, 30.42 fF, 184.09 fC: 762.32 against 786.73 ps (-24.41 ps, -3.10%) | nand2_1 A=0 B=1 Y n, 39.73 fF, 88.80 fC, in the band: 145.04 against 149.75 ps (-4.71 ps, -3.15%) | the in-band point, 0.63 of its bound |
| ihp-sg13g2 | xor2_1 A=1 B=0 X n, 235.83 fF, 991.83 fC: 3570.50 against 3546.41 ps (+24.09 ps, +0.68%) | nor3_1 A=1 B=0 C=1 Y p, 18.55 fF, 374.97 fC: 382.26 against 391.38 ps (-9.12 ps, -2.33%) | the nor3_1 point, 0.47 of its bound |

The review's nine points, each run by our deck at its load and charge and judged against the lookup:

| case | cell | entry | load, charge | review's deck | our run | lookup | verdict |
|---|---|---|---|---|---|---|---|
| line 2 | sky130 mux2_1 | A0=0 S=0 A1=0, a_76_199# n | 99.41 fF, 43.05 fC | 609.21 ps | 609.22 ps | 608.80 ps | pass |
| line 3 | sky130 mux2_1 | A0=0 S=0 A1=0, a_76_199# n | 99.41 fF, 30.0 fC | 365.73 ps | 365.64 ps | 365.39 ps | pass |
| line 4 | sky130 mux2_1 | A0=1 S=0 A1=0, a_505_21# n | 150.5 fF, 527.3 fC | 903.09 ps | 903.40 ps | 899.69 ps | pass |
| line 5 | sky130 nand2_1 | A=1 B=0, a_113_47# n | 84.09 fF, 166.4 fC | 604.37 ps | 604.64 ps | 601.33 ps | pass |
| line 6 | sky130 nor3_1 | A=1 B=0 C=0, a_109_297# p | 41.4 fF, 211.0 fC | 38.46 ps | 37.95 ps | 37.85 ps | pass |
| line 7 | sg13g2 mux2_1 | A0=0 S=1 A1=1, X n | 232.4 fF, 632.8 fC | 1909.37 ps | 1909.36 ps | 1891.21 ps | pass |
| line 8 | sg13g2 nand2_1 | A=1 B=0, Y n | 249.5 fF, 766.4 fC | 2163.08 ps | 2163.15 ps | 2154.02 ps | pass |
| line 9 | sg13g2 mux2_1 | A0=0 S=0 A1=1, net1 n | 209.9 fF, 743.8 fC | 334.82 ps | 334.59 ps | 334.07 ps | pass |
| line 10 | sg13g2 a21oi_1 | A1=0 A2=1 B1=0, net1 n | 33.9 fF, 404.5 fC | 123.98 ps | 123.93 ps | 123.25 ps | pass |

- **What the probes mended.** The review's worst point, sky130 mux2_1 at 99.41 fF and 43.05 fC, reads 608.80 ps against 609.22 ps in our run, and 30 fC there upsets. Line 6, sky130 nor3_1 at 41.4 fF and 211.0 fC just above the onset between two records, reads 37.85 ps against 37.95 ps.
- **Along Q.** A probe's miss adds a load, and a load does not mend a miss along Q. The sg13g2 cases of lines 7 and 8 lie at 230 to 250 fF and 630 to 770 fC, where widths of 1.5 to 2.4 ns bend in ln Q between the listed 500 and 1000 fC. They pass since the checks of the next section put runs between those two charges.
- **The band in sky130 mux2_1.** At A0=1 S=1 A1=0 on a_439_47# the onset moves from 23.75 fC at 83.32 fF to 24.53 fC at 94.11 fF. The three fixed cases inside that interval, lines 15 to 17, pass, the worst line 15 at 90.4242 fF and 24.3535 fC, 132.30 against 135.21 ps (-2.15%). Line 39 there passes too, 99.49 against 98.77 ps.
- **The left-out cells in the transient analyses.** A path whose first stage's table is left out runs no strike in `make study` and has no model figure of its critical charge, and the report names it. Every typical path of both kits starts at inv_1 or nand2_1. Their tables pass on both kits, so every path has its strike study and its model figure.
- **Just above the onset between two loads.** Near its threshold a load's width rises like the square root of the charge above it, to 60 ps within 0.4% on sky130 inv_1 at 53 fF, so a threshold read 0.06% low there reads 4 ps wide. A run of 2026-12-22 at 1.005 and 1.01 times the lookup's onset, at the middle load of every interval of 0707aa6's tables, found that the monotone cubic through the records' thresholds alone read a median 0.002 to 0.014% off in each cell. Six of its points missed that cubic by 5.6 to 8.5%. They are fixed cases, lines 64 to 69, and the knots now carry the threshold there, in the table below. Lines 53 to 60 are the worst point of each cell of that run against 0707aa6's tables, and pass. The run's other points were not kept, so they were not judged against these tables.

| case | cell | entry | load, charge | ngspice | lookup before the knots | lookup now |
|---|---|---|---|---|---|---|
| line 64 | sky130 inv_1 | A=0, Y n | 53.1072 fF, 101.081 fC | 59.65 ps | 63.54 ps (+6.51%) | 58.69 ps (-1.61%) |
| line 65 | sky130 nand2_1 | A=1 B=0, Y n | 49.6805 fF, 98.194 fC | 55.52 ps | 58.65 ps (+5.64%) | 53.80 ps (-3.10%) |
| line 66 | sky130 nand2_1 | A=1 B=1, Y p | 49.6805 fF, 117.36 fC | 54.91 ps | 58.04 ps (+5.69%) | 53.62 ps (-2.35%) |
| line 67 | sky130 a21oi_1 | A1=1 A2=1 B1=1, Y p | 60.2208 fF, 222.363 fC | 45.16 ps | 41.33 ps (-8.48%) | 44.10 ps (-2.34%) |
| line 68 | sg13g2 nor3_1 | A=1 B=1 C=0, Y p | 264.034 fF, 399.25 fC | 58.06 ps | 54.62 ps (-5.92%) | 57.91 ps (-0.26%) |
| line 69 | sg13g2 nor3_1 | A=1 B=1 C=1, Y p | 232.379 fF, 465.068 fC | 39.32 ps | 36.87 ps (-6.22%) | 38.66 ps (-1.67%) |

- **Where a knot's runs lie.** The square of the width bends up with charge, so a line through two runs further above the threshold puts the threshold higher. In a trial of 2026-12-23 with knots run at 1.002, 1.005, 1.01 and 1.03 times their reading, sky130 xor2_1's knots on a_35_297# through p-diffusion came out 0.02 to 0.04% above the cubic through the records, whose two least upsets lie about 0.1 to 0.3% above their thresholds. Once the cubic ran through those knots, four probes there missed by 5 to 8%, and each round the loads they added brought new misses. With runs from 1.001 times the reading, the knots' two least upsets lie where the records' do, and every probe of sky130 xor2_1 passes after the knots.
- **Closer to the threshold.** On 2026-12-23 we ran these tables at 1.002, 1.003 and 1.005 times the threshold read, at every record that upsets within the list and at the quarters of every interval of two such records, with the decks of `make pulse`. Of 15621 points in 13 cells 25 miss, in the table below. sky130 mux2_1, left out already, was not run. Six lie in sg13g2 inv_8's interval at A=1 on Y through p-diffusion between 368.561 fF and the boundary load at 377.438 fF, where only 1000 fC, the largest listed charge, upsets. That record's threshold is read at 1000 fC, so the lookup reads up to 59.33% short there. One is sky130 xor2_1 at 1.002 times the threshold, where the knots' tolerance of 0.02% alone moves a width by 5%. Eighteen are sg13g2 mux2_1 on net6 and Sb, 5.0 to 6.7% short with the threshold met, since there the width's rise just above the threshold bends with load between two records. All 25 are fixed cases, lines 70 to 94, and leave sg13g2 inv_8 and mux2_1 and sky130 xor2_1 out.

| cell | points | on a record | missed | nearest its bound or past it, lookup against ngspice |
|---|---|---|---|---|
| sky130 inv_1 | 204 | 51 | 0 | A=0 Y n, 41.54 fF, 88.32 fC (1.005): 60.67 against 62.42 ps (-1.75 ps, -2.80%) |
| sky130 inv_8 | 168 | 42 | 0 | A=0 Y n, 210.99 fF, 560.42 fC (1.002): 32.01 against 32.99 ps (-0.98 ps, -2.98%) |
| sky130 nand2_1 | 564 | 141 | 0 | A=0 B=1 Y n, 49.68 fF, 97.85 fC (1.005): 65.25 against 67.33 ps (-2.08 ps, -3.08%) |
| sky130 nor3_1 | 864 | 216 | 0 | A=0 B=1 C=0 a_109_297# p, 27.81 fF, 152.97 fC (1.005): 29.16 against 30.12 ps (-0.96 ps, -3.19%) |
| sky130 a21oi_1 | 1104 | 276 | 0 | A1=1 A2=1 B1=0 a_113_297# p, 57.16 fF, 145.03 fC (1.003): 34.68 against 35.78 ps (-1.10 ps, -3.06%) |
| sky130 xor2_1 | 1212 | 303 | 1 | A=1 B=0 a_35_297# p, 45.52 fF, 116.05 fC (1.002): 55.79 against 52.63 ps (+3.16 ps, +6.01%) |
| sg13g2 inv_1 | 228 | 57 | 0 | A=1 Y p, 180.00 fF, 230.64 fC (1.002): 42.98 against 43.95 ps (-0.97 ps, -2.20%) |
| sg13g2 inv_8 | 189 | 48 | 6 | A=1 Y p, 375.20 fF, 999.95 fC (1.002): 10.97 against 26.98 ps (-16.01 ps, -59.33%) |
| sg13g2 nand2_1 | 660 | 165 | 0 | A=1 B=1 Y p, 139.43 fF, 157.89 fC (1.005): 78.79 against 80.72 ps (-1.93 ps, -2.39%) |
| sg13g2 nor3_1 | 1452 | 363 | 0 | A=1 B=1 C=0 net2 p, 10.64 fF, 184.96 fC (1.005): 25.79 against 27.02 ps (-1.23 ps, -4.54%) |
| sg13g2 a21oi_1 | 1428 | 357 | 0 | A1=0 A2=0 B1=0 net1 n, 19.21 fF, 116.46 fC (1.005): 34.88 against 36.02 ps (-1.14 ps, -3.18%) |
| sg13g2 mux2_1 | 5904 | 1476 | 18 | A0=1 S=1 A1=0 Sb p, 19.21 fF, 72.71 fC (1.002): 46.03 against 49.35 ps (-3.32 ps, -6.72%) |
| sg13g2 xor2_1 | 1644 | 411 | 0 | A=1 B=0 net1 p, 122.71 fF, 91.46 fC (1.005): 88.94 against 92.13 ps (-3.19 ps, -3.46%) |

- **No rule on two loads' onsets.** A rule that compares the onsets or widths of two neighbouring loads would fire in most intervals, because near the onset the width is set by where the bisection's top fell (R6-1). The probes ask the lookup the question the held-out points ask.
- **Charges just above the onset.** The first run with probes (857d938) left sky130 nor3_1 out. At A=1 B=0 C=0 on a_109_297# through p-diffusion a held-out point at 46.61 fF and 237.5 fC gave 59.86 ps against the lookup's 46.91 ps (-21.6%), and the review's case at 41.4 fF and 211.0 fC 37.95 ps against 30.65 ps. Probes at 1.02 times the onset missed on the same entries in all three rounds, so added loads did not help. Width rises from the onset like a square root. At 0.5 fF it is 6.71 ps at the onset of 93.36 fC, 26.04 ps 0.4% above it, 45.82 ps 1.4% above and 64.18 ps 2.8% above. The first geometric charge lay 4.8% above the onset at 47.38 fF, so a line in ln Q read the rise short. So each onset now has runs at 1, 2 and 4% above it.
- **A charge run twice.** The first run with those charges failed sky130 xor2_1, whose onset of 31.25 fC at 9.43 fF times 1.04 landed on the bisection's middle 32.5 fC. The parser and the table's check now keep such a charge once, compared at the deck's six digits.

## Charges between the runs

Above the charges added near its onset, a record holds only the listed charges, and the lookup draws a straight line in ln Q between two of them. On the heaviest loads the width still climbs steeply just above 500 fC and is flat by 700 fC, so that line read sky130 inv_1 and nand2_1 up to 11.6% short. So every such interval is now checked by a run.

| setting | value | where |
|---|---|---|
| interval checked | every two neighbouring runs of a record with no check on record, near the onset as well as between listed charges | `jetcor/pulsecharges.tcl` |
| check | one run at the geometric middle of the interval, judged against the record's own line between the two runs | `jetcor/pulsecharges.tcl` |
| bound | half the held-out bound, 2.5% or 1 ps. At the whole bound sky130 nand2_1's middle check between 500 and 1000 fC at 166.64 fF passed at -4.85%, while its run at 600 fC read 7.1% short | `jetcor/pulsecharges.tcl` |
| a check that misses | its run joins the record as a middle run, and the two halves are checked in the next round | `jetcor/pulsecharges.tcl` |
| rounds | at most 5 after every session that adds runs (the table session's boundaries, each probe round, each repair round's runs at added charges and its loads), each round one ngspice session | `jetcor/pulseloads.tcl` |
| not borne out | a check that missed without an upset, or whose halves still wait after the last round, leaves its table out of every transient analysis | `jetcor/pulsepoints.tcl` |
| rechecked from the file | every passed check whose two runs are still neighbours, against its recorded lookup | `jetcor/pulsepoints.tcl` |

Results of the `make pulse` of 4b9816e, the run of the previous section's tables.

| kit | checks run | missed, each kept as a run | rounds used | not borne out | runs made in all |
|---|---|---|---|---|---|
| sky130A | 23275 | 2130 | 5 | 0 | 49464 |
| ihp-sg13g2 | 24024 | 2407 | 5 | 0 | 50953 |

- **Where they missed.** The worst check of each kit lay between 500 and 1000 fC at the heaviest load, sky130 mux2_1 A0=1 S=1 A1=0 X p at 173.05 fF and 707.1 fC, 1674.84 ps against the line's 1443.53 ps (-13.8%), and sg13g2 nand2_1 A=1 B=1 Y p at 300 fF and 707.1 fC, 3077.13 against 2662.73 ps (-13.5%). A check that missed in a session's fifth round had its halves checked in the rounds of a later session.
- **The cases found between the runs.** All twelve of lines 2 to 13 of `tests/cases/pulse_cases.csv` pass, and the reports give every case:

| case | cell | entry | load, charge | our run | lookup | error |
|---|---|---|---|---|---|---|
| line 2 | sky130 inv_1 | A=0, Y n | 181.284 fF, 550 fC | 2862.52 ps | 2819.39 ps | -1.51% |
| line 3 | sky130 inv_1 | A=0, Y n | 181.284 fF, 600 fC | 3063.92 ps | 3055.29 ps | -0.28% |
| line 4 | sky130 inv_1 | A=0, Y n | 181.284 fF, 700 fC | 3134.38 ps | 3132.19 ps | -0.07% |
| line 5 | sky130 inv_1 | A=0, Y n | 181.284 fF, 800 fC | 3171.20 ps | 3170.15 ps | -0.03% |
| line 6 | sky130 inv_1 | A=0, Y n | 162.73 fF, 639.83 fC | 2875.32 ps | 2870.16 ps | -0.18% |
| line 7 | sky130 nand2_1 | A=1 B=1, Y p | 166.636 fF, 550 fC | 2200.63 ps | 2165.69 ps | -1.59% |
| line 8 | sky130 nand2_1 | A=1 B=1, Y p | 166.636 fF, 600 fC | 2359.19 ps | 2356.48 ps | -0.11% |
| line 9 | sky130 nand2_1 | A=1 B=1, Y p | 166.636 fF, 700 fC | 2408.45 ps | 2407.88 ps | -0.02% |
| line 10 | sky130 nand2_1 | A=0 B=0, Y n | 166.636 fF, 600 fC | 1627.11 ps | 1623.47 ps | -0.22% |
| line 11 | sky130 nand2_1 | A=1 B=0, Y n | 166.636 fF, 600 fC | 2931.79 ps | 2931.18 ps | -0.02% |
| line 12 | sky130 nand2_1 | A=0 B=1, Y n | 166.636 fF, 600 fC | 2909.53 ps | 2908.99 ps | -0.02% |
| line 13 | sky130 mux2_1 | A0=1 S=0 A1=0, X n | 173.045 fF, 700 fC | 3033.59 ps | 3033.09 ps | -0.02% |

- **One run an interval.** A single run in the middle cannot see a bend near one end, which is why a check passes within half the bound. The checks look along Q at one load, never between two loads, where the probes and held-out points look.

## Pulses on the timed paths

The strike decks are the path decks of `make paths` at the typical corner, built by the same `jetcor::pathdeck::circuit` that builds the delay decks. `make study` runs one ngspice session per typical path of adder4, chain and nand2_chain on both kits, 26 paths, and merges them into `studies/KIT/CORNER/DESIGN.strike`, each file saying in its first line that it is generated. The eq (2) study is computed from those files, the committed pulse tables and the model files in every `make test`, on the paths that `make paths` timed in that run.

| setting | value | where |
|---|---|---|
| launching input | the path deck's ramp replaced by a DC source at a parameter, run at 0 and at 1 in one session (DR-8) | `jetcor/strikedeck.tcl` |
| side inputs and load gates | at the levels the path deck holds | `jetcor/pathdeck.tcl` |
| strike | one `EXP` source of each diffusion on the first stage's gate output, the one that pulls it away from its resting rail carrying the charge, the other at 0 | `jetcor/strikedeck.tcl` |
| charges | each launching level runs the listed charges at which the first stage's pulse table gives a width at the stage's load, then the onset there, written to six digits and a digit up where rounding falls below it, and the charges the table adds above an onset, all from the largest down | `jetcor/strikedeck.tcl` |
| time step | 10 ps (T-4) | `jetcor/strike.tcl` |
| window | 2 ns after t0 plus twice the path's arrival, run again twice as long while any stage output is not back within 10 mV of its rail, at most three times | `jetcor/strikedeck.tcl` |
| judging a stage | as the pulse tables judge a run: the extreme over the whole window decides whether the pulse reached that stage output, only then is its width at VDD/2 measured and required, and a stage it did not reach is a measured zero. A run that stopped early, a missing node or value, and an output that never returned fail the path | `jetcor/strikedeck.tcl` |
| first stage by eq (2) | the pulse table of its cell, at the bias of its inputs, its output struck through that diffusion, the stage's load of sta's report and the run's charge | `jetcor/study.tcl` |
| later stages | eq (2) of section 2.2, with d the fit's delay at the fastest slew column and the stage's load, of the output edge of the pulse's leading transition at that stage (rise where the first output rests at 0, then through each stage's sense) | `jetcor/propagation.tcl` |
| masking | a stage whose side inputs leave its output the same for both levels of its path pin gives 0, and every stage after a 0 gives 0 | `jetcor/propagation.tcl` |
| second simulation | the 2-NAND chain's n0 width in its strike deck against the pulse table, a deck written apart with a plain capacitor for the load, at 200 fC and both launching levels, within 5%; a miss fails `make strikes` | `jetcor/study.tcl` |
| hand calculation | eq (2) on the committed sky130 nand2_1 at 2.4863 fF, d = 33.4 ps, on each of its three branches | `tests/strike.test` |
| edges | each stage's leading and trailing edge transitions where it upsets, measured and judged as the pulse tables' are | `jetcor/strikedeck.tcl` |
| Table 3 in its regime | the 2-NAND chain's strike deck at a 2 ps step, each launching level's onset at n0 bisected from 1 fC to 10 pC in 14 steps (0.056%), then nine targets for PW(n0) from the narrowest pulse to four times the chain's largest d, each met within 2% by a geometric bisection of at most 16 runs | `jetcor/table3.tcl` |
| hand calculation, edge timing | an 80 ps pulse through the committed sky130 nand2_1 at 5 fF, its leading edge in 30 ps and its trailing edge in 100 ps, gives 101.82 ps with the first output at 0 (fall 53.78 ps, rise 103.17 ps) and 20.51 ps with it at 1 (rise 72.17 ps, fall 77.02 ps) | `tests/propagation.test` |

- **Step.** A probe of sky130 adder4 path 3 (ten stages, 11 runs) on 2026-12-20 gave widths at the 10 ps step within 2.55 ps of those at 2 ps (the first stage at 1000 fC, 923.5 against 920.9 ps), and within 0.9 ps (0.7%) on the narrowest pulse, 116.5 against 117.4 ps. The session took 13.4 s against 24.3 s.
- **The study.** For each run and stage, eq (2)'s width against ngspice's: a signed error where both are wider than zero, and counts of eq (2) zero against an ngspice pulse and of the reverse. At the path end we give the mean absolute error over the runs whose ngspice end is not zero, where eq (2) zero counts 100%. It is computed twice, with eq (2) started from the pulse table (the method) and from ngspice's first-stage width (eq (2) alone). It carries no pass mark.
- **Table 3.** The 2-NAND chain at both launching levels, with PW(n0) and PW(n4) from ngspice and PW(n4) started from ngspice's PW(n0) three ways: eq (2) with d as the fit's intrinsic delay (tau times p at no load, of n0's leading edge at every stage, the paper's reading of its reference 7), eq (2) with our d, and edge timing from n0's two edges. Rows whose n4 is zero in ngspice are counted apart, as the paper's dashes are. The bisected rows come first. The strike file's rows at the listed charges follow as a second table of wide pulses, with a count of the rows where eq (2) returns its input.
- **Table 3's targets.** The narrowest pulse is PW(n0) at the top of the onset bracket, so it depends on where the bracket falls. sky130 at a=1 gives 0.55 ps and sg13g2 at a=0 6.08 ps. The largest d on sg13g2 is g4's into the output port's 64.8 fF, 290.5 ps at a=0, so its targets reach 1162 ps, past the 766 ps that 1000 fC gives n0. The search's top is 10 pC for that reason. An onset run already within 2% of a target is taken as its row with no search.
- **Table 3 in CI.** `make strikes` runs the seventh row at a=0 of each kit again at its committed charge, in one session, and holds every stage to the committed row within 0.5% or 0.5 ps with the same stages upset. That row reaches n4 on both kits. The sky130 session takes about 12 s, 11.5 s of it loading the kit's models.
- **CI share (R5-5).** Table 3 in its regime and the edges had 30 s on 2 cores. We ran `make pulses` and `make strikes` twice each, alternately, on 2 cores by taskset, in the trees of two clean-clone CI runs, one of 8e5cac0 before this change and one of e87da3c with it (2026-12-21). `make pulses` took 53.1 and 52.0 s before and 52.2 and 51.0 s after. `make strikes` took 18.3 and 15.8 s before and 23.5 and 27.7 s after. The change costs about 9 s of its 30 s. The whole `.ci/run` of e87da3c took 2145 s (`make test` 2142 s) on a host that ran every step slower than these runs an hour later, the CI sample 855 s against 602 s in the run of d287e15 with the same work, so the two runs' step times do not measure the change.
- **Side inputs of the 2-NAND chain.** A first draft held B on ports. sta's graph-based arrival of its path on sg13g2 at typ_1p20V_25C was then 614.3 ps against 542.8 ps in ngspice (+13.2%), while path-based timing gave +1.9%: each port brings its slow ramp into a B pin, and sta takes the worst slew into each output. This is the pessimism that leaves sg13g2's fast corner out. With B tied to 1 as in the paper, sta gives +2.46% on sg13g2 and -0.59% on sky130.

Results of the strike files of the `make study` of 2026-12-21 (286 s with JOBS=3 on 8 cores, with each path's first stage struck at its onset and the charges added above it), carried by both models in the `make test` of the clean-clone CI run of c6f94bd. An earlier `make study` in a fresh clone, before the onsets, wrote every strike file and Table 3 file byte for byte again.

| kit | runs | first stage within 5% of its table | path end, eq (2) from the table | eq (2) from ngspice's first stage | edge timing from the table | edge timing from ngspice's first stage | 2-NAND chain from the table, eq (2) and edge timing |
|---|---|---|---|---|---|---|---|
| sky130A | 375 | 323 of 368 | 31.7% (223 runs) | 32.7% | 17.5% | 17.7% | 8.1% and 7.1% |
| ihp-sg13g2 | 363 | 306 of 362 | 45.4% (217 runs) | 44.8% | 33.7% | 33.7% | 18.2% and 17.5% |

- **The refined charges.** The runs near each first stage's onset, 233 more on sky130 and 226 more on sg13g2 than before, are where eq (2) attenuates and where the first stage in the circuit departs most from its table. So every mean above rose from the study before the onsets, 29.8% and 31.3% at the path end with eq (2), 9.6% and 21.0% with edge timing, on the listed charges alone. The first stages within 5% of their tables fell from 140 of 141 to 323 of 368 on sky130 and from 106 of 131 to 306 of 362 on sg13g2.

Table 3 in its regime from the same run, each mean over the rows whose n4 is not zero in ngspice. The paper gives 32.7% with the intrinsic d and 6.77% for its method.

| kit | a | narrowest pulse | largest d | rows with n4 zero | intrinsic d | our d | edge timing |
|---|---|---|---|---|---|---|---|
| sky130A | 0 | 6.48 ps at 39.40 fC | 71.21 ps | 6 of 9 | 5.92% | 5.92% | 8.42% |
| sky130A | 1 | 0.55 ps at 56.68 fC | 97.14 ps | 3 of 9 | 11.14% | 4.47% | 11.85% |
| ihp-sg13g2 | 0 | 6.08 ps at 65.23 fC | 290.50 ps | 2 of 9 | 40.91% | 16.52% | 16.86% |
| ihp-sg13g2 | 1 | 7.82 ps at 49.58 fC | 199.46 ps | 3 of 9 | 14.78% | 12.35% | 7.64% |

- **What eq (2) misses.** It can only keep or shorten a pulse, and keeps every pulse wider than 2d whole. In ngspice a pulse changes at each stage by the difference between the delays of its leading and trailing edges. Along an inverting chain that difference alternates in sign and partly cancels, and on the 2-NAND chain eq (2)'s mean error at the path end is 8.3% and 10.0%. On sky130's seven-cell chain the mux2_1 and xor2_1 stages move each pulse by 140 to 250 ps, narrower at one launching level and wider at the other. Its path from `in` at 100 fC goes from 560 ps at the first stage to 42 ps at the end, where eq (2) gives 407 ps.
- **Edge timing.** Beside eq (2) we carry both edges of the pulse down the path (`jetcor::propagation::carry_edges`). The first stage gives the width and the transitions of its leading and trailing output edges, between the kit's slew thresholds (20 and 80% on both kits), the quantity the fit calls transition. At each later stage the leading output edge is the one eq (2) follows and the trailing edge is the other. Each edge takes the fit's delay and output transition at the stage's load and at its own input transition, the previous stage's output transition of that edge, linear in slew between the model's columns. The width is eq (2) with the leading edge's d, so a pulse narrower than d is removed and one between d and 2d attenuated. A width left above 0 then gains the trailing edge's delay less the leading edge's, the shift between the two arrivals at VDD/2, and a result at or below 0 is 0. A masked stage gives 0 and every stage after a 0 gives 0, as in eq (2). An input transition outside the model's slew columns takes the nearest column, and we count those lookups, one per edge and stage, so the study can state how many there were.
- **What edge timing gives.** At the path end it brings the mean error from 29.8% to 9.6% on sky130 and from 31.3% to 21.0% on sg13g2, and on sky130's seven-cell chain from 109.4% to 12.9%. It is worse than eq (2) just above d, where it adds the whole skew to a pulse that eq (2) has already attenuated. sky130's bisected row at 63.78 fC with a at 1 has 102.3 ps at n4, eq (2) with our d gives 99.0 ps and edge timing 152.5 ps. Of its edge lookups, 63 on sky130 and 198 on sg13g2 took the nearest slew column.
- **Near the break.** Where the first stage's charge lies just above its table break, the table and the stage in the circuit disagree most, since the width rises steeply there. On sg13g2's 2-NAND chain at 50 fC the table gives 80 ps at n0 and ngspice 36 ps.
- **Intrinsic against our d.** They differ only where a pulse lies below twice the larger d. In the bisected rows they differ on both kits. Our d brings sky130's mean at a=1 from 11.14% to 4.47% and sg13g2's at a=0 from 40.91% to 16.52%. Of the wide-pulse rows at the listed charges, sky130's are wider than 2d at every stage and both columns match in all 11. sg13g2's match in 6 of 11.

## Critical charge

A path's critical charge is the least charge on its first stage's output for which the path's end crosses VDD/2. `make qcrit` finds it for every typical path of adder4 and chain on both kits, 24 paths. Each path has one bisection session on its strike deck with both launching levels, then one fresh ngspice process of direct runs on a deck written apart. The bare-capacitor anchor runs through the same bisection. Each path's result goes to `build/qcrit/LIBRARY/DESIGN_PATH.qcrit`, and `make qcrit` commits one study file a design, `studies/KIT/CORNER/DESIGN.qcrit`.

`make qcrit-check` is the step of `make test` (R6-4). It bisects adder4 path 3 of each library afresh, and runs only the direct runs of every other path at its committed charges, one process a path. The model's figure of every path is computed again in each run from the committed pulse tables, so it is never frozen into the study files. The report section (`reports/*.md`) reads the step's results.

| file or check | what it holds or does | where |
|---|---|---|
| study file | each path's ends and stages (instance, cell, pins, side state, load), and at each level its entry, resting levels, critical charge, bracket, bisection runs and direct runs, with the settings the charges depend on (τa, τb, t0, step, bracket, steps, margins) | `jetcor/qcrit.tcl` |
| reading it | a missing file, another format, other settings, a path out of order, a charge not at its bracket's top, and direct runs that do not hold it fail | `jetcor/qcrit.tcl` |
| the path just timed | a study file with a path more or less than sta reported, or a path whose ends or any stage's instance, cell, pins, side state or load (to the 0.0001 fF that sta prints) differ from this run's `make paths`, fails. Each held path checks its own path, and its entry and resting levels, before it runs | `jetcor/qcrit.tcl` |
| the path bisected in CI | adder4 path 3 of each library (`QCRIT_CI_DESIGN`, `QCRIT_CI_PATH`), held to its committed charges at both levels within the last step's bracket, 0.28%, and by its own direct runs | `jetcor/qcrit.tcl` |
| the paths held in CI | every other path: its committed charge at each level less and more the margin, in a fresh process | `jetcor/qcrit.tcl`, `jetcor/direct.tcl` |

| setting | value | where |
|---|---|---|
| deck | the strike deck of the path: the launching input at a DC parameter, 0 then 1 in one session, each level with its own resting levels and its own first-stage entry (DR-8, second review case 3) | `jetcor/qcrit.tcl` |
| bracket | 0.01 fC to 1000 fC on log Q. Both ends run first, and a bottom that crosses or a top that does not fails the search | `jetcor/qcrit.tcl` |
| steps | 12 at the geometric middle, which leaves a bracket of 0.28%. The level's critical charge is the bracket's top, the least charge that crossed | `jetcor/qcrit.tcl` |
| the path's figure | the smaller of the two levels, both reported | `jetcor/qcrit.tcl` |
| end of a run | ngspice's `stop when` at the path end's first time point past VDD/2. A run that does not cross runs its whole window, 2 ns after t0 plus twice the arrival, and again twice as long while any stage output is 10 mV or more off its rail, three times at most | `jetcor/qcrit.tcl` |
| judging a run | the path end's extreme decides. A run may end before its stop time only at the end's first point past VDD/2. Any other early end, a missing node or value, a stage output not at its rail at t = 0 and a charge other than the one the verdicts so far call for fail the search | `jetcor/qcrit.tcl` |
| charge in the deck | each run's fC times the scale that `jetcor::strike::coulombs` gives for 1 fC, the transient code's one charge reader | `jetcor/strike.tcl` |
| direct runs | a fresh process a path. Its writer and its fC to coulombs conversion are its own. At each level it runs the level's critical charge less and more 5% or 1 fC, whichever is larger, over the whole window. The lower must not cross and the higher must. A lower charge that would not be positive is not run and counts as a miss | `jetcor/direct.tcl` |
| delivered charge | the strike current through a sense source integrated from t0 to the window's end, within 1% of the requested charge (DR-4, T-3) | `jetcor/direct.tcl` |
| anchor | a bare 10 fF capacitor with no driver, started at each level's rail by `uic`, through the same bisection at the 10 ps step. It must need C VDD/2 within 1% on each kit's typical VDD | `jetcor/qcrit.tcl` |
| the model's figure | at each level, the least charge at which eq (2) carries the first stage's lookup to the path's end, bisected geometrically between the table's least and largest listed charges in 16 steps (0.011%). A lookup that fails fails the figure. It carries no pass mark. We expect each path within 5% of ngspice, and the report names every level past it with what sets its figure | `jetcor/qcrit.tcl` |
| planted fault | `tests/faults/q_read_as_pc.patch` makes the charge reader take fC as pC. Its `[[fault]]` entry runs adder4 path 3 of the library and must print that the direct runs do not hold it | `signoff/*.toml` |

Results of the `make test` of the clean-clone CI run of 3ef8144 on 2 cores, from `reports/*.md`. The critical charges are those of the `make test` of ba0e8c9 to four digits, and so are those of the committed study files.

| kit | paths held by their direct runs | least critical charge | levels, smaller on | anchor, C VDD/2 | model within 5% of ngspice | model's error on the path's figure |
|---|---|---|---|---|---|---|
| sky130A | 12 of 12 | 50.68 fC, adder4 path 8, input at 0 | 11 paths at 0, 1 at 1 | 9.022 fC against 9 fC (+0.25%) | 1 of 12 paths | -15.40% to +4.29% |
| ihp-sg13g2 | 12 of 12 | 66.01 fC, chain path 2, input at 1 | 6 paths at 0, 6 at 1 | 6.019 fC against 6 fC (+0.32%) | 4 of 12 paths | -10.12% to +12.65% |

- **Both levels matter.** The two launching levels differ by up to 3.3 times on one path (sg13g2 chain path 2: 220.4 fC at 0 and 66.01 fC at 1), and the smaller one falls on either level. Searching at 0 alone would have given sg13g2's least figure as 81.72 fC instead of 66.01 fC, and searching at 1 alone sky130's as 63.64 fC instead of 50.68 fC.
- **Early end.** `stop when` interrupts the transient at the first accepted point past VDD/2, and the control script goes on. Crossing runs end there, about half of a bisection's runs. On sg13g2's adder4 path 9 the bracket's top ran 573 ps of its 3455 ps window. The run's last point and the one before it are echoed, so an aborted run that merely stopped early cannot pass as a crossing.
- **Six digits.** The direct deck writes its charges to six digits, so a run may lie a millionth inside its margin. The first run of `make qcrit` failed four paths that way (sg13g2 adder4 path 2, level 1: 126.258 fC against 126.25785 fC). The verdict allows 1e-5 of rounding, far inside the 5% margin.
- **The fault.** With charges read as pC, the bisection's bottom strikes 10 fC and its top 1 nC. Every path's critical charge lies above 10 fC, so the bracket still holds and the search ends a thousand times low, 0.0868 fC and 0.0772 fC on sg13g2's adder4 path 3. Less 1 fC is no charge, so the lower run is not made, and the higher run at 1.087 fC does not cross. Both kits' faults check catches it by value. The anchor would miss by the same factor.
- **The model's figure.** Bisected on the lookup, it no longer steps along the charge list. sky130's chain path 2 at level 1 is 66.37 fC against 63.64 fC in ngspice (+4.29%), where the stepped figure was 100 fC (+57%). The report names each level past 5% with what sets its figure. On every such level eq (2) carries the first stage's pulse to a stage whose d it does not pass just below the figure, mostly an xor2_1, and on sky130's adder paths at level 0 it keeps pulses that ngspice removes, so the figure lies 9 to 15% low. The study counts 356 later stages of sky130 and 292 of sg13g2 where ngspice's pulse is gone and eq (2)'s is not. The first stages' tables, inv_1 and nand2_1 of both kits, meet their held-out points and fixed cases within 5% or 2 ps, the cases just above the onset between two loads among them (Loads between the grid). So what is left is eq (2) and the first stage in the circuit, whose width near the onset departs from the table's plain capacitor load. The strike files now start at each first stage's threshold, where the table's width falls to zero, and 101 of sky130's 438 first stages and 113 of sg13g2's 435 lie past 5% of their tables.
- **CI share (R6-4).** We ran both on 2 cores by taskset, JOBS=2, in one tree on 2026-12-21, after `make paths` at the typical corners. `make qcrit` took 239 s, 236 s of them the paths' sessions, and its second run wrote every study file with the same figures. `make qcrit-check` took 98 s, 95 s of them the paths' sessions. Its sessions summed 175 s of one core: the two bisections 18 s on sky130A and 15 s on ihp-sg13g2, and the direct processes 112 s and 30 s, where each of sky130A's loads the kit's models afresh.

## CI time

The review of the onset tables set `make test` at 1400 s on 2 cores before the flip-flops land (R6-4), and CI was cut by sampling the fresh work while every committed figure is still judged in every run.

| step | what it runs now | what it ran before |
|---|---|---|
| `make sample` | inv_1, and nor3_1's arc from A on its committed grid | inv_1 and nor3_1, every arc |
| `make pincap` | not in `make test`; its study file is committed | the study afresh |
| `make pulses` | inv_1's table of both kits afresh, every committed table judged again from its file, the hand calculation, the second simulation of the committed nand2_1 table and its stack net struck afresh at one load | inv_1 and nand2_1 of both kits afresh |
| `make qcrit-check` | adder4 path 3 of each kit bisected afresh, every other path held by its direct runs at its committed charges | every path bisected and held |

We ran `.ci/run` in clean clones with an empty HOME on 2 cores by taskset, the head before the change (3386daf) and after it at once, each on its own pair of cores of the 8-core host, while one `make pulse` job ran on a third. The second pair swapped the cores. Times of `make test` in seconds:

| step | before, run 1 | after, run 1 | before, run 2 | after, run 2 |
|---|---|---|---|---|
| tests | 45 | 49 | 39 | 39 |
| sample | 492 | 215 | 427 | 193 |
| lib-from-models, heldout, cases, corners, plain-check | 44 | 41 | 39 | 34 |
| paths | 145 | 146 | 161 | 126 |
| pincap | 76 | not run | 81 | not run |
| pulses | 166 | 122 | 175 | 114 |
| strikes | 38 | 45 | 39 | 44 |
| qcrit, now qcrit-check | 261 | 102 | 245 | 112 |
| signoff | 387 | 414 | 404 | 431 |
| `make test` | 1654 | 1134 | 1610 | 1093 |

- **The line.** `make test` of the change took 1134 and 1093 s, under the 1400 s of R6-4, so the row of the onsets' overrun has left `signoff/pending`. The review's 2100 to 2325 s came from clean runs on an idle 2-core host, and the same head took 1654 and 1610 s here, so hosts differ by about a quarter. We hold the shares below against the runs here.
- **Where it went.** The sample saves about 250 s, the critical charge about 150 s, the pin capacitance study about 80 s and the pulse tables about 50 s. The pulse tables of inv_1 now run their probes and 40 points, so `make pulses` keeps about 120 s.
- **With every load interval probed.** The clean-clone `make test` of 42a3971 took 809 s on 2 cores, `make pulses` 84 s of it, with no other job on the host (1098 s and 135 s for 9c7e89b beside a running `make pulse`).
- **With every interval of a record's runs checked.** The clean-clone `make test` of 0502b94 took 974 s on 2 cores, `make pulses` 155 s of it, while Tcl and ngspice jobs of our own ran on the host's other cores.
- **With the threshold lookup.** The clean-clone `make test` of 3fbac56 took 1117 s on 2 cores while other jobs of our own ran on the host's other cores, against 912 s for cf48d3f. `make pulses` took 142 s against 126 s, its inv_1 tables 113 s against 100 s, and signoff, with five more planted faults, 598 s against 440 s.
- **With the knots.** The clean-clone `make test` of 3ef8144 took 1650 s on 2 cores while other ngspice jobs of our own ran on the host's other cores. `make pulses` took 250 s, its inv_1 tables now with their knots, and signoff, with 18 planted faults, 864 s. The make test of faf95c9 took 1698 s, with 946 s of signoff.
- **Shares of the next steps,** on 2 cores, from the 1110 s measured here: flip-flops 180 s, latching window 150 s, FIT 20 s, block propagation 120 s, which brings `make test` to about 1580 s. ASAP7 has the rest of the 2400 s, about 820 s, and starts from a probe of one whole three-kit `make test`.
