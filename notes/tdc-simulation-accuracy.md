# TDC: default ngspice tolerances mistimed the vernier by a fifth

## Cause
With the default reltol of 1e-3 the vernier stages measured 97 ps where reltol 1e-4 gave 81 ps,
and a kit flop's clock-to-output delay moved by 20 ps with the maximum time step. trtol = 2
cut the run time but spread the per-stage skews by +-5 ps around their mean, which a 10 ps step
cannot stand.

## Fix
Every TDC deck runs with reltol = 1e-4 (trap). A five-gate test chain agreed with reltol = 1e-5
to 0.4 ps. The cost is about 19 s of CPU per clk_ref2 cycle of the whole TDC at tt, which sets
how many points the transfer sweep can have.

## Run
tt, TDC scratch transients of the same four offsets at reltol 1e-3, 1e-3 with trtol 1 and 2,
3e-4 and 1e-4, compared tap by tap.
