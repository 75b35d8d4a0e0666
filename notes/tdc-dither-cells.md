# TDC: the dither capacitors first gave a third of their share

## Cause
The dither is a vernier stage on div64's way into the PFD with two switched MOS capacitors on its
inner node, one for a quarter of a step and one for half. Each was first sized from the step
capacitor of the slow line (1 um for 10.8 ps at tt) with a quarter of its capacitance assumed left
in the off state, 0.36 and 0.72 um. With source and drain at vdd the part keeps far more than its
overlap, and the levels came out 0.08, 0.16 and 0.28 steps at tt instead of 0.25, 0.5 and 0.75.

## Fix
The parts are 0.92 and 1.84 um, scaled from that run. The levels are measured by the TDC bench as
the move of the PFD's balance point at each dither code.

## Run
TDC bench, setup run, at the three corners. The levels are 0.29, 0.48 and 0.80 steps at tt and 0.30,
0.48 and 0.72 at ss_hot: the smaller part gives more than half of the larger one, more so at ss_hot,
so a single pair of widths leaves level 1 about 0.05 step high at every corner.
