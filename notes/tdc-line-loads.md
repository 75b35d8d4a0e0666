# TDC: the fast line came out slower than the slow line

## Cause
Each fast-line tap drives an arbiter clock input (the kit flop's clock inverter, 0.74/1.12 um)
and each slow-line tap only a data input (0.42/0.42 um). With 1 um of step capacitor on the slow
line, the fast line still took 87.6 ps a stage against 80.6 ps, a step of -7 ps, and every
arbiter read 1. The step capacitor had also been drawn with its drain, not its gate, on the
inner node.

## Fix
Dummy gate loads make both taps alike: the slow line carries a copy of the clock input and the
fast line a copy of the data input, both as own sg13_lv devices. The step then comes from the
MOS capacitor alone (gate on the inner node, 1 um by 0.13 um for 10.4 ps at tt), and it tracks
the corners as the gate loads do.

## Run
tt, scratch transient, 12 taps: slow 107.1 ps and fast 96.7 ps a stage with the dummies and the
1 um capacitor.
