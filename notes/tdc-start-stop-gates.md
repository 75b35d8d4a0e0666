# TDC: start and stop from an OR and an AND bent the transfer near zero

## Cause
START was the OR of the PFD outputs and STOP their AND (kit or2_1 and a21o_1). When the two
edges come within one gate delay of each other, each gate's delay depends on when its other input
moved: the OR is quicker when both inputs rise together, the AND slower after a recent first
input. At tt the skew at the first vernier tap changed by only 20.7 ps when the PFD interval
changed by 40 ps (17 to 57 ps), a gain of 0.5 where it must be 1, and the two signs of the
offset differed by about one step.

## Fix
The first PFD edge sets a cross-coupled NAND pair (the sign, also latched as lead). Each PFD
output is delayed by 120 ps (dlygate4sd1_1), longer than that decision, and NAND gates pass the
delayed up or down edge to START or STOP by the sign. START then follows the first edge alone
and STOP the second alone, through the same gate pins for either sign, and the timeout enters
STOP on the third input of its NAND3 (START's NAND3 has that input tied high). If the sign is
still unresolved when the delayed edges arrive (offset of a few ps), START and STOP both wait
for it and the vernier reads its smallest code, which is the right answer there.

## Run
tt, scratch transient at PFD intervals of -56, -17, -2, 8, 21 and 62 ps: the skew at the first
tap is the interval plus 51 +-1.5 ps on both signs.
