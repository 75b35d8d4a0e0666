# Loop swap: dco_core on transistors

We replaced the Verilog-A tank in the behavioural loop deck by spice/dco_core.spice with the coil
model (Q = 10), keeping the Verilog-A divider, an ideal bias, a capacitive output-buffer load and a
gate-level TDC.

| figure (tt) | behavioural tank | transistor dco_core |
|---|---|---|
| coarse 24 / 40 at fine 128 | 4.913 / 5.133 GHz | 4.887 / 5.085 GHz |
| fine LSB at the chosen band | 0.564 MHz (coarse 30) | 0.516 MHz (coarse 33) |
| loop gain per update G (10 ps TDC step) | 0.144 | 0.132 |
| cost of the deck | 0.7 s CPU per ns | 14 s CPU per ns |

The deck ran, but the preset picked from 5 ns passes was 1612 ppm fast in the 20 ns free run, because
the transistor tank settles for tens of nanoseconds (see the note on preset settling). We stopped the
run before the closed runs and changed the preset search. The fine LSB keeps Kp = 0.6 and Ki = 0.012
(G Kp = 0.079, zeta near 1). The figures of the closed loop with this block are in the note on the
divider, bias and output buffer swap.
