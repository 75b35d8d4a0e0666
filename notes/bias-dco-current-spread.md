# Bias: DCO current spread 64 to 170 uA over the corners

## Cause
The bias block was a beta multiplier alone. Its devices run in moderate to strong inversion, so its
current goes as 1/(mu Cox R^2): it rises with temperature and with the fast corners, and the rppd
resistor's wcs and bcs corners move it by 20 % on their own. ib_dco was 64 uA at ss, -40 C and
170 uA at ff, 125 C. The DCO mirrors it 28 times, so its tail starved at ss, -40 C and went past
its 3 mA budget at ff, 125 C.

## Fix
A second reference in the same block: the Vgs of a wide NMOS across an rppd resistor (11 uA at tt).
Its current falls with temperature and is larger at the slow corners, the opposite of the beta
multiplier. ib_dco takes 48 uA from the beta multiplier and 58 uA from the threshold reference
(two mirror outputs on one pin). The share leans to the threshold reference because the start-up
gain is tightest at ss_hot, where the beta multiplier gives least. It has its own start-up kick,
built like the beta multiplier's. ib_div and ib_buf still come from the beta multiplier alone.

| corner | beta multiplier part (uA) | threshold part (uA) | ib_dco, equal shares (uA) | ib_dco as drawn (uA) | tail at rest (mA) |
|---|---|---|---|---|---|
| tt | 51.2 | 50.0 | 101 | 107 | 2.61 |
| ss_hot | 60.8 | 37.5 | 98 | 102 | 2.42 |
| ff_cold | 48.4 | 57.7 | 106 | 113 | 2.84 |
| ss, -40 C, 1.14 V | 32.1 | 60.9 | 93 | 101 | 2.25 |
| ff, 125 C, 1.14 V | 85.4 | 24.5 | 110 | 111 | 2.86 |

The parts are the two mirror outputs at equal shares. The tail at rest spreads more than ib_dco,
because the tail's drain sits at 0.18 to 0.25 V, near its knee, while the mirror diode sits at its
Vgs: the mirror ratio runs from 22 at ss, -40 C to 25.8 at ff, 125 C against 28.5 drawn.

## Runs
Operating points of dco_core, bias and coil at the five corners of benches/run_block.sh (run
folder p2a, gain_runs/g_*.log and op_*.log), device currents read from the mirror outputs and
the tail.
