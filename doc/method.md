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
| retry of a failed session | once, with windows 3 times as long; a second failure leaves the cell out of its corner, and the job ends non-zero after writing the library of the cells that passed | `jetcor/cli.tcl` |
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

## Order of sessions

make starts ready sessions in the order of the rules' `SESSION_ORDER`, longest first within each stage, so that the last sessions to start are short (DR-9). A session's estimated cost is the kit grid's points times their mean window, times the cell's transistors in the kit's netlist and the kit's cost of a step.

| term | value |
|---|---|
| window of a point | its full input ramp plus 420 ps, the deck's first settle |
| cost of a step | 1 for sky130A, 2 for ihp-sg13g2 (PSP through OSDI), from the session times of the typical corners |
| round1 and round2 sessions | the grid session's estimate, since their points are known only after refinement |

## Corners

Each kit has three corner libraries, each from its own Liberty header and each cell's own grid at that corner. A corner is written only where signoff's reference item passes at it, 10% extracted for sky130 and 25% plain for sg13g2 (DR-6). `make corners` runs `signoff run --only reference` on a scratch configuration that lists every corner's merged library, reads each corner's median from that run's report.json and keeps the report and its reference tables in `build/corners/LIBRARY/`. We never compute the median ourselves. The step fails where the decision and the project disagree: a corner that misses must have no `lib` in `signoff/LIBRARY.toml` and a row `LIBRARY:liberty:CORNER/present` in `signoff/pending` that gives its median, and a corner that passes must have its `lib` and no row. `make merge` writes a corner without a `lib` to `build/lib/LIBRARY/left_out/`, where only the corner decision reads it.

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
- **A repair round.** The plan allows two rounds of refinement. In the run of all 42 cell-corners on 2026-12-20, sg13g2_mux2_1 at fast_1p32V_m40C missed its held-out points after two rounds, A0 to X rise transition at 2022 ps and 8.47 fF 7.13% under ngspice (1.43 of the bound). The miss lies in the kit grid's first load interval (1 fF to 23.4 fF), where the second difference of three grid values cannot see the bend. The repair round split that load interval and five slew intervals, and the cell's worst held-out point came to 2.88% (0.58 of the bound). Every other cell-corner passed after round2, so its round3 ran no ngspice.

## Timed paths

We time two designs per written corner: `designs/adder4.v`, a 4-bit ripple-carry adder that Yosys maps, and `designs/chain_LIBRARY.v`, one path through all seven cells with side inputs on ports. `make paths` runs both at every written corner, and `make test` runs it too.

| step | what it does | where |
|---|---|---|
| mapping | `synth`, `abc -liberty` with the classic `map`, `opt_clean`, no generic cell left, `stat -liberty`, and the netlist proven equal to the design with each cell read as its Liberty function | `designs/map.tcl` |
| timing | a virtual clock, the middle slew and load of inv_1's kit grid on the ports, 10 paths of the adder and 2 of the chain, `report_dcalc` for every stage, `write_sdf` and `read_sdf` in a fresh sta with no warning | `jetcor/sta_paths.tcl` |
| export | `write_path_spice` against our subcircuit file, whose cells pull their bodies in with `.include` | `jetcor/pathdeck.tcl` |
| path-based timing | each path again in a fresh sta with every other input arc of its stages disabled, and `report_dcalc` of every stage under it | `jetcor/sta_paths.tcl` |
| load gate levels | a vector of the design's other inputs that gives every stage its state, and the levels it gives the other inputs of each off-path load gate | `jetcor/logic.tcl` |
| deck | side inputs set again, load gates at the design's levels, loads added, wires at 1 ohm, nodes renamed, measures written | `jetcor/pathdeck.tcl` |
| gate | sta's arrival within 10% of ngspice on every path, and a failure of the step on a miss | `jetcor/cli.tcl paths` |

- **Side inputs.** Each stage's side inputs take the state whose delay the library wrote for the timed arc. Where a pin has several states of one sense, it is the slowest by the model at the stage's slew and load. The deck's edges follow from the cell's function under those states, and a state that does not sensitise the pin fails before ngspice runs.
- **Traps of write_path_spice in OpenSTA 3.1.0.** It takes an X card's last word as a subcircuit to find, so our cells pull their bodies in with `.include`. It leaves the end port without its load, so the wrapper adds the `set_load`, and it gives any open fanout pin its Liberty capacitance. Its wires are 1e-4 ohm resistors, on which the PSP models of sg13g2 fail their operating point, so the wrapper makes them 1 ohm. Its includes are relative to the deck's folder. Its side inputs come from the function alone and are set again.
- **Mapping.** `abc`'s default script ends in `&nf`, which crashes on a library with no buffer cell, so we map with the classic `map`.
- **Pessimism of sta.** OpenSTA has no path-based analysis. At each pin it takes the worst slew of any arc into it, so a stage whose side input carries the port's slow ramp passes that slew on. We time each path again twice. sta times it in a fresh process with `set_disable_timing -from PIN -to OUTPUT` on every other input of each stage and `report_checks` through the path's pins and edges. Our tables time it from each stage's state at the slew its driver gives on the path. The gap to the graph-based arrival is sta's, not the library's, and the gate stays on the graph-based arrival.
- **Two path-based figures.** In the `make test` of 2026-12-20 they agree on every adder path and differ only on the chains, whose a21oi_1 B1 and mux2_1 A0 stages have several side states of one sense. There sta reads the unconditional group, whose every table holds the slowest state at each point, and our tables read the one state the deck runs. The largest gap is 0.37% of the ngspice delay, on the sg13g2 chain path from `nand2_B` at slow_1p08V_125C. A test holds the two within 0.1 ps on adder4 path 5 of sg13g2_stdcell at typ_1p20V_25C, 853.76 ps.
- **Load gates.** write_path_spice ties every other input of an off-path load gate to 0. We search the design's inputs other than the launching one in counting order, from all 0, for the first vector under which every stage has its state and every load gate pin holds one level whether the launching input is at 0 or at 1, and set those pins to it. A search with no such vector fails the path, and so does a design with more than 16 free inputs.
- **SDF.** `write_sdf` gives the two B to X arcs of xor2 one IOPATH each without a condition, and `read_sdf` then gives both the same rise value. We read the SDF back for its warnings and count only, and never time from it.

## Delay-matched pin capacitance

`make pincap` measures, at the typical corner of each kit, the plain capacitor that gives an inv_1 driver the same delay as a real input pin. signoff holds the written capacitance, charge over swing, only within a factor of 1.35, and a path stage into a real gate ran 15% faster than into a capacitor of the gate's Liberty capacitance (P-5). The study has no pass mark, and the written capacitance keeps its method.

| setting | value | where |
|---|---|---|
| driver | the kit's inv_1, fed an ideal ramp shaped as the arc sweep's at the middle slew of inv_1's kit grid | `decks/pin_match.sp` |
| pin | side inputs in the first side state of the pin's arcs, output at the middle load of the cell's own kit grid | `jetcor/pincap.tcl` |
| delay | the ramp's input threshold to the pin's output threshold, one tran per pin edge from the operating point | `jetcor/pincap.tcl` |
| sweep | plain capacitors at 12 a decade from half the smallest written capacitance to twice the largest, read linearly between the two around the pin's delay | `jetcor/pincap.tcl` |
| check | nand2_1 A rise, the matched capacitor in a fresh ngspice, within 0.5% of the pin's delay | `jetcor/pincap.tcl` |

- **Sessions.** Each cell's pins are one session and the plain capacitors another, eight a kit. A session holds all its circuits in one netlist, and each run gives the ramp to its own driver alone through a controlled source. A deck that switches circuits with `.if` fails on sky130A, whose model library leaves parameters of unused models undefined, and circuits loaded one after another in a session took 20 to 30 s a load after the first. Every idle circuit is computed in every run, which is why no session holds more than one cell.
- **Results.** In `make pincap` of 2026-12-20 on 8 cores, sky130A took 110 s and ihp-sg13g2 28 s. The delay-matched capacitance came out under the written one on every pin edge but sky130 xor2_1 B rise (+4.4%). On average it was 10% under on sky130 pin rise and 20% on pin fall, and 24% and 27% under on sg13g2. On sg13g2, 18 of 30 pin edges have a written capacitance more than 1.35 times the delay-matched one. The tables per pin and edge are in `reports/LIBRARY.md`.
- **Why they differ.** We read the gap as Miller charge, which no run here separated. The written capacitance takes the whole charge of the input swing, the charge of the output's move through the gate-drain overlap included. At the middle load the output moves late, so much of that charge would arrive after the pin has crossed its threshold, where the driver's delay no longer sees it.

