# DCO frequency drifted after start: the NMOS gate common mode

## Cause
The NMOS gates are AC-coupled from the opposite tank node through 1.0 pF and biased from vbn
through one resistor each. When the oscillation builds up, the tank common mode steps up by
50 to 80 mV, because the PMOS pair conducts in peaks. The coupling capacitors carry that step
onto the gates, and the gate common mode then returns to vbn through half the bias resistance
into about 2.6 pF (both coupling capacitors and the gates). With 3.9 kohm that is a 5 ns mode,
and the frequency follows the gate common mode by 70 to 145 ppm a mV, through the NMOS drain
voltage and its triode share of the cycle.

Two probes at ss, -40 C, 1.14 V, all bits 0, coil Q = 10, 10 mV kick, 8 ps fixed step, show
that this node and no other sets the drift (frequency in a 1 ns window at 8 ns against the mean
of 20 to 24 ns):

| core (bias resistors 1.95 kohm) | drift at 8 ns | within 50 ppm from |
|---|---|---|
| as drawn | -3022 ppm | 20 ns |
| tail current replaced by an ideal source | -2350 ppm | 20 ns |
| gate common mode held at vbn by an ideal common-mode source | -1 ppm | 6 ns |

The first redesign's replica (26 kohm at vbn, 60 ns) was the slower form of the same node. A flipped
follower at vbn took that part away (vbn held within 0.5 mV from 6 ns at tt), but with the
3.9 kohm resistors the drift at tt was still -281 ppm at 8 ns and -150 ppm at 12 ns.

## Fix
The bias resistors went from 3.9 kohm to 0.5 kohm and vbn comes from the follower, so the gate
common mode returns in about 0.7 ns. The gate sees the tank through 1.0 pF, so a smaller
resistor costs little: start-up gain at ss_hot, all bits 0, Q = 10 went 2.05, 2.04, 2.02, 2.00,
1.96 for 3.9, 1.95, 1.3, 0.85 and 0.5 kohm. A wider PMOS pair (96 to 128 um) and a bias output
weighted towards the threshold reference won the gain back (2.04).

| bias resistors (ss, -40 C, 1.14 V, all bits 0) | drift at 8 ns | at 10 ns |
|---|---|---|
| 1.95 kohm | -3022 ppm | -1740 ppm |
| 0.85 kohm | -1090 ppm | -391 ppm |
| 0.5 kohm | -440 ppm | -80 ppm |
| 0.5 kohm, PMOS 128 um, common-mode loop reworked (as drawn now) | +33 ppm | 0 ppm |

A larger coupling capacitor (1.3 pF, for gain) made it worse again (-835 ppm), since it adds to
the charge and to the capacitance of the mode.

## Runs
Scratch decks of dco_core, bias and coil with 30 fF loads per side (run folder p2a, decks
t_*.cir), transients of 24 ns from a 10 mV kick at a fixed 8 ps step; start-up gain from
operating point and .ac decks of the same circuit (g_*.cir).
