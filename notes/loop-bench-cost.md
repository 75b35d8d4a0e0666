# Loop bench: the transistor deck costs four times the plan

The plan budgeted the loop bench's transistor runs at about 6 s of CPU per simulated ns, the cost of
the 636-varactor tank alone at a 4 ps step. The whole IP costs far more. Measured at tt on 1.5 ns of
the closing deck (4 ps maximum step, 3.4 Newton iterations a step, 24 ms an iteration):

| deck | transient | operating point |
|---|---|---|
| dco_core and coil alone | 5.2 s per ns | 0.6 s |
| with divider and bias | 7.8 s per ns | 2 s |
| with divider, bias, output buffer and a gate-level TDC | 13 s per ns | 49 s |
| whole IP, TDC on transistors | 27 s per ns | 135 s |

The TDC (13 kit flip-flops, delay cells and the two 12-stage lines) doubles the cost of every time step,
because every PSP instance is evaluated at every Newton iteration, busy or idle. The operating point
first fails dynamic and true gmin stepping before source stepping converges. Two closed runs of ten
reference cycles (about 69 ns each with the aligned edge at 1.5 ns) then take about 32 minutes on
two cores, and the whole bench about 40 minutes at a corner, above the 30 minutes of the bench entry
and the plan's 20 minutes.

What we changed: `gminsteps=0` (source stepping at once), the aligned edge at the divider's first div64 edge after 1 ns (tank cycle 7)
instead of after 4 ns, and the last TDC word read 3.5 ns after its edge instead of at the falling
clk_ref2 edge. Free runs without the TDC were tried too and dropped again, because they predicted the frequency
wrongly (see the note on the free-run step). The remaining cost is the two 64 ns runs themselves, so
the bench entry's time-out is now 100 minutes, and the bench's place in CI's wall time is recorded in
the README. Still open: a 5 ps maximum step (about 20 % fewer steps, 40 a DCO cycle), or arbiters
with fewer devices than the kit flip-flops.

Run: the closing deck of the loop bench at tt, 1.5 ns, with and without the transistor TDC
(`rusage all`: 1643 iterations and 485 time points in both; 40 s and 20 s of transient).
