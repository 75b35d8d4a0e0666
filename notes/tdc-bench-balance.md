# TDC bench: the fine window missed the end of the range at ss_hot

## Cause
The first bench placed its fine sweep around a balance point estimated from two buffer delays
measured with en low (clk_ref2 behind the divide-by-two flop, div64 behind its two input
inverters). The estimate ignored the clock-to-output difference of the two PFD flops, whose
clocks have different edge rates, and came out 29 ps high at tt and 40 ps high at ss_hot. With a
window of +-165 ps around it and a range of 12 x 15 ps at ss_hot, the last three codes on the
negative side fell outside the fine points: their thresholds were read between a coarse point and
the first fine point, which spoiled the threshold-based step (15.4 ps against 14.7 ps from the
least-squares slope) and left that stretch unchecked for reversals.

## Fix
The first transient raises en for its last two cycles and takes the balance point as the pin
offset less the interval between the PFD outputs (up and down), which is exact to the sign
decision's own offset. The fine window is +-198 ps, wider than 12 steps at ss_hot.

## Run
ss_hot, TDC bench (first version): balance estimate 248 ps, sign change of the code at 208 ps,
thresholds of codes -10 to -12 all at 11 ps. With the fix the estimate was 205 ps.
