# Loop deck: the tank kick across the coil

The first transistor deck started the tank with `.ic` of +-0.45 V on lp and ln. At the operating point
the coil is a short through its series resistance (2.8 ohm at Q = 10), so the held 0.9 V drove 0.32 A
through the coil; when the transient released it, the tank swung to -3.4 V differential in the first
100 ps, far outside any safe device voltage.

Fix: the deck holds only 0.1 V across the coil. That sets 35 mA of coil current, which is the peak
current of a 1 V differential swing at 5 GHz (V/(2 pi f L)), so the oscillation starts near its final
amplitude and the capacitors start uncharged.

Run: dco_core, coil, divider and bias on transistors at tt, 4 ns: the first 0.5 ns peaks at 0.99 V
differential (before the fix, 1.9 V and -3.4 V), settling to 0.91 V by 3 ns.
