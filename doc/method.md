# Method settings

We characterise each arc in ngspice per corner and fit d = τ(p + g·h) to every slew column of it. The settings below are the method's; none is a limit of the specification.

| setting | value | where |
|---|---|---|
| fit tolerance of a training point | 1% or 0.5 ps, whichever is larger | `jetcor/fit.tcl` |
| segments of a column | as few as hold the tolerance, at most one per interval of the written grid | `jetcor/fit.tcl` |
| refinement threshold | an interval whose linear interpolation is estimated off by more than half the held-out bound | `jetcor/grid.tcl` |
| refinement limits | two rounds, six inserted indices per axis over both rounds | `jetcor/grid.tcl` |
| inserted points | as many as bring the interval's estimate under the threshold, splitting it evenly on a log scale | `jetcor/grid.tcl` |
| held-out bound | 5% or 2 ps, whichever is larger, at a third of the way along every interval of both axes of the written grid | `jetcor/grid.tcl`, `jetcor/heldout.tcl` |
| input edges | one tran per edge, each from the operating point of its initial input level | `jetcor/deck.tcl` |
| largest time step | 1/20 of the shorter of the input ramp and the output edge of a neighbouring point, and 1/1000 of the window | `jetcor/deck.tcl` |
| settle time after an edge | the ramp, plus 4 times the delay and slew of a neighbouring point, plus 20 ps | `jetcor/deck.tcl` |
| retry of a failed session | once, with windows 3 times as long; a second failure leaves the cell out of its corner, and the job ends non-zero after writing the library of the cells that passed | `jetcor/cli.tcl` |
| input capacitance | charge over swing of the input source at the kit grid's middle slew and load, each edge from its operating point; the largest over a pin's side states | `jetcor/deck.tcl`, `jetcor/cli.tcl` |

## Sessions and refinement

Each arc runs three ngspice sessions at a corner, one after another:

| session | points |
|---|---|
| grid | the kit's grid of the cell, and the input charge runs |
| round1 | the points that the first refinement round added to the written grid |
| round2 | the points that the second round added, and every held-out point of the final written grid |

A cell's written grid is shared by all its arcs, because the unconditional timing group of a pin holds the slowest of its side states at every point. So each refinement round waits for every arc of the cell and looks at the measured delay and slew surfaces of all of them, both edges, along both axes. Make runs each round as its own rule (`jetcor/cli.tcl refine`). A round that adds nothing leaves its session empty, and no ngspice runs for it.

The estimate of an interval's interpolation error comes from the second difference of each three neighbouring grid values: curvature times the interval's width squared, over 8. An interval that belongs to two triples takes the larger curvature. Splitting an interval into n parts divides the estimate by n squared, so each inserted index goes to the interval whose estimate, so divided, stands furthest over the threshold, until none is over or the six indices are spent.

## Input edges

Each input edge is its own tran, which starts from the operating point of the edge's initial level. A cell with an inner node that floats in a side state keeps a charge on it that depends on what came before. In sg13g2_mux2_1 with S and A1 at 0, the node between the A1 and S pull-up devices floats. When one tran ran the rising and then the falling edge of A0, the falling edge found that node at what the rising edge had left, and the output fall slew at 18.6 ps and 4.84 fF came out at 39.56 ps. From the operating point it is 41.57 ps, and signoff's run of the same point gave 41.69 ps.

The windows of round1, round2 and held-out points come from the measured delay and slew of the nearest grid point that is no faster, and their time step from the output slew of the nearest that is no slower.

## Where we left the plan

- **Segments.** The plan allows three segments per column. On sky130 inv_1 at tt_025C_1v80, three segments missed the tolerance on every column from 282 ps up, by as much as 10.5% at 1500 ps (the output fall delay against load bends like a square root while the input is still moving). We add knots one at a time at training loads, each where it lowers the weighted error most, until the tolerance holds. Fast columns keep one or two segments, so the reported g and p are unchanged in kind. Counts per arc are in the typical reports.
- **Inserted points on a log scale, several to an interval.** The plan inserts the midpoint of an interval. sg13g2's first load interval runs from 1 fF to 23.4 fF, and at slow slews the delay rises like the square root of the load there. Two rounds of midpoints can only narrow it to 1 to 6.6 fF. In a development run of sg13g2_inv_1 at typ_1p20V_25C on 2026-12-20, with both edges in one tran, the worst held-out point then stayed 5.87% under ngspice (output rise delay at 225.8 ps and 2.87 fF). The middle on a log scale (the geometric mean of the interval's ends) narrows it to 1 to 4.84 fF with the same number of points, and the same arc's worst held-out point fell to 4.16%. sg13g2_inv_8's first load interval runs from 1 fF to 187.2 fF, and in the same development runs two rounds of one point each left its worst held-out point 6.27% under ngspice (output rise delay at 225.8 ps and 96.1 fF). Splitting an interval into as many parts as its estimate asks for brought it to 2.99%. The two rounds and six indices per axis are kept.
- **Time step.** With a fixed step of 1/1000 of the window, delays moved by up to 6% and slews by up to 80% against a run at 1/20,000. The step tied to the edges, at 1/20, stayed within 0.2% in delay and 0.4% in slew of that run over the 49 grid points of sky130 inv_1 at tt_025C_1v80, at about 0.1 s a point.
- **Stimulus.** Our Liberty carries no driver waveform, whose times would be a kit table. Both kits' edges are straight ramps whose time between the slew thresholds is the slew (sky130's waveform is that ramp, sg13g2 has none). signoff drives a straight ramp where the Liberty gives none.
- **Sessions per arc.** The plan runs one ngspice session per arc and corner. Refinement needs the measured surfaces of all arcs of a cell before the next points are known, so an arc runs up to three sessions. The sky130 model load (about 7 s) is paid once a session.
