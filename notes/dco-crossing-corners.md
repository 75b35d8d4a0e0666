# DCO at the crossing corners: weak at ss -40 C, tail over 3 mA at ff 125 C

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

## Fix
The NMOS gates are AC-coupled, the tail is a mirror of a current held within 101 to 113 uA over
the five corners, and a header limits the tank common mode (see the notes on start-up headroom,
the bias current spread and the common-mode loop). The DCO bench at the two crossings, from a
10 mV kick, the worse of coil Q = 10 and Q = 12:

| figure | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V |
|---|---|---|
| start-up gain, all bits 0 / all bits 1 | 2.78 / 4.09 | 2.05 / 3.33 |
| dco_core in oscillation, largest (mA) | 2.39 | 2.89 |
| range (GHz) | 4.579 to 5.541 | 4.229 to 5.418 |
| swing, all bits 0 / all bits 1 (V peak differential) | 0.68 / 0.85 | 0.53 / 0.68 |
| drift 8 ns after start-up, largest (ppm) | 25.5 | 16.0 |

Both crossings start with margin and keep dco_core under 3 mA. The swing at the low end stays
under 0.8 V (see the note on the DCO swing).

## Runs
The dco bench's transients at all bits 0 and all bits 1 (7 ns; 16 ns for ss -40 C) with the
corner headers edited by hand (ss with -40 C; ff with 125 C and 1.14 V), coil Q = 10, real
divider, output buffer and bias blocks; start-up gain from the bench's .ac deck.
The fix's table is from `signoff sim signoff/txclk.toml dco --samples 0 --corner ss_hot --at temp=-40`
and `--corner ff_cold --at temp=125 --at vdd=1.14` at commit 4e8d380 (schematic).
