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

Drift 8 ns after the 10 mV kick, in ppm, in the scratch decks (1 ns window against the mean of 20
to 24 ns; the reading itself scatters by about 30 ppm at 8 ps):

| corner | all bits 0, Q = 10 | all bits 1, Q = 10 | all bits 0, Q = 12 | code 32/128 | within 50 ppm from |
|---|---|---|---|---|---|
| tt | +161 | +9 | +24 | -52 | 10 ns |
| ss_hot | +96 | +102 | +83 | +159 | 11 ns |
| ff_cold | -19 | -19 | +9 | +48 | 10 ns (+176 at 9 ns) |
| ss, -40 C, 1.14 V | +33 | +31 | +38 | +52 | 9 ns |
| ff, 125 C, 1.14 V | +19 | +27 | +38 | +32 | 8 ns |

What is left 8 ns after the kick is the loop coming out of its limit at build-up (the header gate
moves 86 mV between 2 and 4 ns) and the gate follower's recovery (vbn 14 mV low at 4 ns, back by
8 ns), a damped ring of about 4 ns period that starts when the swing arrives.

## Reading
A run from a 10 mV kick spends 1.3 to 3.8 ns growing to full swing, which a run started near full
swing does not, and the real start-up from noise takes longer still. The DCO bench therefore counts
the 8 ns from the moment the envelope first reaches 90 % of its final swing, and logs the count from
the kick beside it. Largest departure over every transient of the bench (both ends of the bank at
Q = 10 and Q = 12, the carry pair, the code nearest 5 GHz and its pushed twin), against each run's
reading over 13 to 16 ns, in ppm:

| corner | 8 ns after the start | 8 ns after the kick | latest start (ns) |
|---|---|---|---|
| tt | 15.2 | 78.1 | 2.90 |
| ss_hot | 18.4 | 138.6 | 3.76 |
| ff_cold | 19.6 | 153.7 | 2.49 |
| ss, -40 C, 1.14 V | 25.5 | 32.5 | 2.87 |
| ff, 125 C, 1.14 V | 16.0 | 23.4 | 3.52 |

The limit of 50 ppm holds 8 ns after the start at the five corners and both Q. Counted from the kick
it misses at tt, ss_hot and ff_cold, by the ring above.

## Runs
Scratch transients in run folder p2a (t_*.cir), 24 ns from a 10 mV kick at a fixed 8 ps step,
dco_core, bias and coil with 30 fF loads per side. The reading table comes from
`signoff sim signoff/txclk.toml dco --samples 0` at commit 4e8d380 at tt, ss_hot and ff_cold, and
with `--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.14` for the
crossings (schematic).
