# Trim: a short ramp threw away the ramps already measured

The trim halves its step s while a ramp takes fewer than 12 updates. It applied that test to every
ramp, and a short ramp cleared the ramps collected at the present step before halving. With a code
residue r the up and down ramps differ (N follows 8/(G(s ± r))), so at s = 4 one direction can sit
near 12 while the other is much longer. In the logic bench's cold start at tt (G = 0.125) the ramps at
s = 4 read 19, 13, 19 and then 11, so three good ramps were dropped and the trim started again at
s = 2, where the residue gave ramps of 22 and 52 updates. The trim took 3.88 µs against the 2.0 µs of
the cold start budget, and 3.71 µs in s4_residue_1lsb_g013, which went the same way.

A second, smaller part came after the last ramp. The gains were divided by a restoring divider that
worked through all 29 bits of Kp0·G0, of which the top 13 only told whether the quotient overflowed
16 bits, so every trim ended with 31 updates (0.40 µs) of division, longer than the recentring that
runs beside it.

Fix, in the trim and its divider:
- the first ramp at a step is judged alone, as before, and every later ramp together with the ramp
  before it, which ran the other way. The step halves when their mean of 1/N reads N below 12, the
  same mean that G is taken from, so a residue no longer halves the step on its own.
- the divider takes the bits above the 16-bit quotient as its first remainder and flags an overflow
  when they reach the divisor, so it needs 16 updates instead of 29.

The rule for the step, the time-out of 64 updates, the range test and the gain arithmetic are
unchanged, and the divided gains are the same to the bit.

Run: logic bench, 240 cases, no failures, setup slack 1.636 ns at the slow corner. Trim times went
from 3.88, 2.06 and 2.27 µs to 1.57, 1.89 and 2.10 µs in the cold starts at tt, ss_hot and ff_cold,
and lock from 16.22, 15.49 and 14.85 µs to 13.92, 15.33 and 14.69 µs. s4_residue_1lsb_g013 now stays
at s = 4 and trims in 1.54 µs. No trim case with G in range saw a full-scale reading or a loss
event. A watch added to a copy of the bench over all its 221 trims found the measured G within −3 %
and +12 % of the model's G, the same spread as before the change.

What is left: ff_cold (G = 0.18) still needs 2.10 µs. Just above G = 1/6 the rule itself sends the
trim to s = 2 with ramps of about 22 updates, after a ramp at s = 8 and two at s = 4 that it discards.
Runs of extra trim cases outside the bench's list showed the same at gains just above 1/12 and 1/6
with a residue of one LSB, 2.1 to 2.6 µs. A G of 0.02 still fails through two ramp time-outs, because
its entry leaves a residue near 4 LSB and the slow ramp would need over 64 updates.
