# Divider model: metastable start and failed operating point

The first Verilog-A divider (six continuous master-slave latches) gave no output edges. With a symmetric
model every latch solved to its metastable midpoint at the operating point, and nothing in a noiseless
transient moves it from there. Adding a clear on `en` then stopped the operating point itself: the
enable threshold was written as V(en)/V(vdd), which is a division by zero while ngspice steps the
sources from zero, so the solution turned to NaN.

Fix: `en` low, and the first 0.3 ns of a transient, pull every latch state to zero, the enable
threshold is written as a difference (V(en) - vdd/2), and a small leak (1e-6) keeps a closed latch
node defined at DC. Each run then starts from the same cleared state once the tank swings.

Run: divider model alone behind the tank model, 40 ns at a 4 ps maximum step: div32 period 6.84 ns
and div64 period 13.68 ns for a 4.68 GHz tank (32 and 64 cycles), operating point without source stepping.
