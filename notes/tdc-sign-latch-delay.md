# TDC: short intervals waited for the sign latch and read one step low

## Cause
START and STOP pass only once the sign latch (cross-coupled NAND gates on up and down) has decided,
and the edges of up and down reach the gates through a delay cell. With the 120 ps of
dlygate4sd1_1 the latch was still deciding for intervals up to about 10 ps at tt, so both edges
waited for it and left together. At tt the interval between the first taps of the two lines was the
same, within 2.5 ps, for PFD intervals of 3, 6.8 and 9.4 ps, where it should have moved by 6.4 ps.
The first arbiter then needed about 1.4 steps to read 1, and the bins next to the zero came out
13.9 and 15.9 ps at tt (step 10.8 ps) and 19.1 and 22.6 ps at ss_hot (step 15.1 ps), with the bins
of code 2 short by the same amount. At ss_hot the first taps also arrived while the preset pulse
was still ending.

## Fix
Both delay cells are dlygate4sd2_1, and so is the PFD's reset delay, which must outlast them or the
latch resets before START passes. The latch now decides down to intervals of about a picosecond
before the delayed edges arrive, and the first taps come about 100 ps after the end of the preset.

## Run
TDC bench at tt and ss_hot before and after. After the fix the bins within 60 ps of the zero are
9.5 to 11.6 ps at tt except the bin of code -1, 5.0 ps: the sign latch flips 3 ps before the PFD
outputs cross, while the thresholds of codes 2 and -2 sit at +8 and -8 ps. At ss_hot the bins are
9.1 to 18.7 ps. A sweep point within 0.1 ps of the zero still reads 0 when the latch has not decided
by the time the PFD resets, which the decode takes as half a step.
