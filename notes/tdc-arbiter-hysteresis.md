# TDC: kit flip-flop arbiters remembered their last decision

## Cause
The vernier arbiters are kit flip-flops (sg13g2_dfrbp_1) with the slow-line tap on D and the
fast-line tap on CLK. With the outputs left as they were from the previous cycle, the same
offset read different codes depending on history: at tt, 52.4 ps read q = 7 after a cycle that
had read 7 or 11, and q = 5 after one that had read 2, with identical tap skews in all three
cycles. A flop that keeps its output needs about 80 ps of setup, one that must flip needs about
100 ps, so each threshold moved by two steps with the previous code.

## Fix
Every arbiter is cleared by a pulse at each clk_ref2 rise, so each capture starts from 0 and sees
the same 100 ps setup. The first pulse (dlygate4sd1_1 in the pulse generator) came out 90 ps wide
and reached only 0.23 V at the reset pins, which cleared nothing; dlygate4sd3_1 made it so long
that it overlapped the first fast-line edge and dropped q0. dlygate4sd2_1 gives a clean clear that
ends about 300 ps before the earliest stop reaches the arbiters at tt. The stop offset stage was
then sized for the 100 ps setup.

## Run
tt, transient with the div64 offset stepped each clk_ref2 cycle (scratch deck of the TDC alone,
reltol 1e-4): 73.7 ps read 7 after 153 ps and again 7 after 43 ps once the clear was in.
