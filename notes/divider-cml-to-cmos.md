# Divider: self-biased inverter CML-to-CMOS stage too slow at ss_hot

The first CML-to-CMOS stage was a kit NAND2 (second input en) AC coupled to one latch output and
held at its trip point by a 60 kohm feedback resistor, followed by a kit inverter. A second try used
a pseudo-differential pair of own self-biased inverters with a weak cross-coupled pair. At ss_hot
with 5.8 GHz input neither gave a full swing: the first stage moved 0.2 to 0.35 V, the first TSPC
stage missed clock pulses and div64 had no edges.

Cause: at 2.9 GHz and ss_hot the inverter's gain is near 1 per stage. The latch only gives 0.25 V
single ended there, and the series enable transistor moved the first stage's trip point away from
the following inverters', so the duty cycle drifted.

Fix: an NMOS pair driven by both latch outputs with a PMOS mirror load and a 200 uA tail from the
same bias line. It slews its output from 0.15 V to vdd - 0.15 V at 2.9 GHz, and three tapered
inverters take it to the first TSPC stage.

Run: divider bench at ss_hot, 5.8 GHz, 0.8 V differential peak. Before the fix: too few div32 edges after
8 ns. After: div32 and div64 periods exactly 32 and 64 input periods.
