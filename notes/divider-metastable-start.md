# Divider: CML latches rest at their metastable point in simulation

The first cut of the CML ÷2 had two identical latches. The operating point puts all four latch outputs
at the same voltage (1.04 V at tt), and a noiseless transient started from there never leaves it: the
tank input only moved the outputs up and down together, with a differential part of a few millivolts.

Cause: with a perfectly symmetric netlist the balanced state is a solution of the circuit, and
ngspice has no noise to push the latches off it. On silicon, mismatch does this at once.

Fix: one master load resistor is 4 % longer (rppd l = 2.7 um against 2.6 um). The operating point is
then off balance and the divider starts within a nanosecond. The offset costs nothing in operation,
because the 0.45 V swing is far larger than the 20 mV of offset it introduces.

Run: 5 GHz, 0.5 V differential peak at tt, 6 ns transient from the operating point. After the fix,
random initial voltages on every latch and TSPC node (three seeds at tt) also give exact ÷32 and ÷64
from the first div64 period after 8 ns.

## Symmetric latches, kick in the bench

The 4 % offset made the divider start by itself, but it is a simulator's aid in a netlist that is
meant to be symmetric, and on its own it did not fix the start in the loop bench, where the tank
dips during its own start (notes on the loop bench's divider start). The master loads are now
equal again (rppd l = 2.6 um on both sides), and every bench that starts the divider from its
operating point kicks mn against mp with 100 uA for 200 ps. The DCO and loop benches already did
this; the divider bench now does the same.

Runs: divider deck with the kick at the corners and inputs of the restart notes. Every run counts
64 and 32 from the first div64 period after 8 ns, with duty cycles and input capacitance as before.
