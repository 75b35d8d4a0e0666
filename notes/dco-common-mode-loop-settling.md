# DCO common-mode limit: slow after start-up, then ringing

## Design
A PMOS header above the pair and an error amplifier hold the tank common mode at or below
vdd - 0.62 V. At rest the pair alone sits below that target at tt and at every 1.14 V corner, so
the header is fully on there. When the oscillation builds up the common mode rises by 50 to
80 mV and the loop comes out of its limit.

## Cause
Three faults of the loop showed in the drift after start-up, once the gate common mode had
been made fast (see the note on the gate common mode).

- The amplifier's NMOS pair sits at the tank common mode, 0.45 to 0.5 V at 1.14 V. Its tail then
  runs in triode and the amplifier's lowest output rises with its input, so at ss_hot the header
  turned partly off over 4 ns after the build-up although the common mode stayed below target.
- With the output stage able to reach the header's full-on level (a wide input pair), the loop
  had too much gain and rang with a period near 2.5 ns at tt and ff_cold.
- Slowing the loop down with a capacitor at the header's gate kept the overshoot of the build-up
  for 10 ns and more.

| core (all bits 0, Q = 10, drift at 8 ns in ppm) | tt | ss_hot | ff_cold | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| amplifier as in the first redesign, 4 um pair, loads L 0.3 um | -453 | +2095 | -74 | -242 | +9 |
| target 60 mV lower, amplifier at 100 uA (bias resistors 3.9 kohm) | loop oscillates, about 9000 | | | | |
| 200 um header and a 50 fF sense filter | -2643 | +8038 | +2906 | | |
| 16 um pair, loads L 0.13 um | +740 | -223 | -608 | -283 | |
| the same with 1 pF from the header gate to vdd | +15746 | | +3068 | | |
| 16 um pair, loads L 0.3 um, 2 kohm and 0.5 pF lead-lag at the header gate | +8457 | | | | |
| 16 um pair, loads L 0.13 um, 10 kohm from the output to the diode node | +71 | +109 | -42 | -64 | +44 |

The last row settles, but the resistor's current sets a 40 mV offset. The loop then also
engaged at ss_hot and ff, 125 C, where it pulled the common mode down to 0.41 V at rest, and the
start-up gain at ss_hot fell to 1.97.

## Fix and status
A 16 um input pair, short loads and 20 kohm from the output to the diode node, with the bias
output weighted towards the threshold reference for gain (see the bias note). A shorter shunt
device in the gate follower (L 0.13 um) was tried on top: ss_hot went to -16 ppm at 8 ns but tt
to +216 and ss, -40 C to -157, so it was not kept.

Drift at 8 ns as drawn, in ppm (1 ns window against the mean of 20 to 24 ns; the reading itself
scatters by about 30 ppm at 8 ps):

| corner | all bits 0, Q = 10 | all bits 1, Q = 10 | all bits 0, Q = 12 | code 32/128 | within 50 ppm from |
|---|---|---|---|---|---|
| tt | +161 | +9 | +24 | -52 | 10 ns |
| ss_hot | +96 | +102 | +83 | +159 | 11 ns |
| ff_cold | -19 | -19 | +9 | +48 | 10 ns (+176 at 9 ns) |
| ss, -40 C, 1.14 V | +33 | +31 | +38 | +52 | 9 ns |
| ff, 125 C, 1.14 V | +19 | +27 | +38 | +32 | 8 ns |

The 50 ppm at 8 ns is not met at tt and ss_hot, and ff_cold still rings once at 9 ns. What is
left at tt is the loop coming out of its limit at build-up (the header gate moves 86 mV between
2 and 4 ns) and the gate follower's recovery (vbn 14 mV low at 4 ns, back by 8 ns). A loop that
stays out of its limit at rest, with its own compensation rather than the output resistor, is
the next step.

## Runs
Scratch transients in run folder p2a (t_*.cir), 24 ns from a 10 mV kick at a fixed 8 ps step,
dco_core, bias and coil with 30 fF loads per side.
