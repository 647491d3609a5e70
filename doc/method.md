# Method settings

We characterise each arc in one ngspice session per corner and fit d = τ(p + g·h) to every slew column of it. The settings below are the method's; none is a limit of the specification.

| setting | value | where |
|---|---|---|
| fit tolerance of a training point | 1% or 0.5 ps, whichever is larger | `jetcor/fit.tcl` |
| segments of a column | as few as hold the tolerance, at most one per interval of the written grid | `jetcor/fit.tcl` |
| largest time step | 1/20 of the shorter of the input ramp and the last point's output edge, and 1/1000 of the window | `jetcor/deck.tcl` |
| settle time after an edge | the ramp, plus 4 times the last point's delay and slew scaled by the load ratio, plus 20 ps | `jetcor/deck.tcl` |
| retry of a failed session | once, with windows 3 times as long; a second failure leaves the cell out of its corner, and the job ends non-zero after writing the library of the cells that passed | `jetcor/cli.tcl` |
| input capacitance | charge over swing of the input source at the grid's middle slew and load; the largest over a pin's side states | `jetcor/deck.tcl`, `jetcor/cli.tcl` |

## Where we left the plan

- **Segments.** The plan allows three segments per column. On sky130 inv_1 at tt_025C_1v80, three segments missed the tolerance on every column from 282 ps up, by as much as 10.5% at 1500 ps (the output fall delay against load bends like a square root while the input is still moving). We add knots one at a time at training loads, each where it lowers the weighted error most, until the tolerance holds. Fast columns keep one or two segments, so the reported g and p are unchanged in kind. Counts per arc are in `reports/typical.md`.
- **Time step.** With a fixed step of 1/1000 of the window, delays moved by up to 6% and slews by up to 80% against a run at 1/20,000. The step tied to the edges, at 1/20, stayed within 0.2% in delay and 0.4% in slew of that run over the 49 grid points of sky130 inv_1 at tt_025C_1v80, at about 0.1 s a point.
- **Stimulus.** Our Liberty carries no driver waveform, whose times would be a kit table. Both kits' edges are straight ramps whose time between the slew thresholds is the slew (sky130's waveform is that ramp, sg13g2 has none). signoff drives a straight ramp where the Liberty gives none, and its arcs items at grid points lay within 0.94% of our tables in the `make test` run of 2026-12-20.
