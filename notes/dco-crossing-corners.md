# DCO at the crossing corners: weak at ss -40 C, tail over 3 mA at ff 125 C (open)

## ss, -40 C, 1.14 V
With all bits 0 the oscillation kicked to 0.43 V peak differential decays (0.21 V after 16 ns,
4.45 GHz); the core draws only 1.0 mA falling to 0.7 mA. The small-signal start-up gain at the
operating point is 1.34 (code 0), against 2.17 at ss_hot. Cause: at -40 C the slow PMOS
threshold rises and the stack current at rest is set by the PMOS at Vsg = 1.14 - 0.54 V, so
the pair runs far below the mirrored tail. The tank settles, if at all, at a swing too small for
the divider's input. With all bits 1 (5.64 GHz, higher tank resistance) it holds 0.84 V peak
differential at 1.6 mA and common mode 0.59 V; the code near 5 GHz was not run.

## ff, 125 C, 1.14 V
Range 4.32 to 5.34 GHz, common mode 0.58 V, swing 0.91 to 1.05 V, highest node 1.12 V, but the
core draws 3.1 to 3.6 mA: the reference current rises with temperature and the fast NMOS tail
no longer sits in triode, so the 27:1 mirror passes it in full. The target is 3 mA.

## Status
Not fixed. Both point at the same trade as the common-mode spread: the PMOS sets the rest
current, the mirror sets the oscillating current. A wider PMOS (more rest current at
ss -40 C) with a tail that limits at 2.7 mA at ff 125 C (a smaller mirror ratio or a
reference without the PTAT slope) is the next step, and needs a common-mode loop to keep
ff_cold under 0.65 V.

## Runs
The dco bench's transients at all bits 0 and all bits 1 (7 ns; 16 ns for ss -40 C) with the
corner headers edited by hand (ss with -40 C; ff with 125 C and 1.14 V), coil Q = 10, real
divider, output buffer and bias blocks; start-up gain from the bench's .ac deck.
