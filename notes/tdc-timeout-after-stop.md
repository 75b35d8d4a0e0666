# TDC: the timeout fired after a real stop and read zero

## Cause
The timeout flop took START AND clk_ref2 as its data at the falling reference edge inside
clk_ref2 high (2.76 ns after the clk_ref2 pin rises at tt). START outlasts the real stop by the
PFD reset time (about 0.55 ns), so a stop arriving 2.2 to 2.76 ns after clk_ref2 left START
still high at that edge. The forced stop then reached the arbiters after the start pulse had
ended, and every arbiter read 0: the tt transfer sweep read code 0 at an offset of -1.82 ns
between codes of -12, one reversal.

## Fix
The timeout waits on one PFD output high and the other low (XOR of up and down, AND clk_ref2).
Once the second edge is in, nothing is pending, and a forced stop that does fire keeps the stop
line high past the real stop, so it adds no second edge.

## Run
tt, transfer sweep of the TDC bench (first version): offset -1822 ps read 0 and
tdc_reversals = 1; a scratch transient at -1.82, -2.16, -2.46 and -2.66 ns read -12 with the XOR.
