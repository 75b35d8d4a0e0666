# Trim: the step followed its reading too late and saturated the TDC

In the first trim the step was decided from the filter's stage-1 copy of the reading and applied
through the held integrator one update later, so the code changed 3.5 T_s after the rise that
crossed ±4 steps. At G = 0.26 and s = 8 the phase moves 2.1 steps an update, so it ran on past
−12 steps before turning, and the logic bench's trim_g026 case saw three full-scale readings during
trim (R1 forbids any).

Fix: the trim reads the decoded word in the update it is registered and drives the fine register
at the next fall, 1.5 T_s after the measuring rise. The turn then overshoots by about 2.5 updates
of travel (9 steps at G = 0.26, s = 8), and the crossing that starts a count is taken only from the
fourth reading after a step. G is taken with a travel of 7.75 steps while the dither is on, because
the dithered thresholds sit 1/8 step inside ±4 on average.

Run: logic bench, signoff sim logic, build/runs/logic-4: trim_g026 passes with no full-scale reading,
G measured 0.2611 for 0.26.
