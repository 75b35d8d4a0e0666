# d_cosim: one Icarus simulation per ngspice process

Our first behavioural TDC for closing the loop was a second Verilog module under its own d_cosim
instance beside the logic. ngspice stopped with a segmentation fault after repeating "This VVP
simulation has already run and can not be reused": the Icarus library holds one simulation per
process, so a deck can carry only one `ivlng` instance.

Fix: the logic stays the only Icarus instance. The behavioural TDC used while the transistor TDC was
being designed was built from XSPICE gates and flip-flops (reference divide-by-2, PFD with a delayed
reset, a 12-tap delay line of 10 ps buffers with one arbiter flip-flop a tap), outside the project.

Run: behavioural loop deck at tt, search pass at coarse 24, fine 128: failed with exit -11 before the
fix, and ran after it.
