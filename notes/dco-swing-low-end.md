# DCO swing under 0.8 V at the low end of the bank (open)

## Cause
The complementary pair is current-limited: the swing is about (4/pi) times the tail current
times the tank's parallel resistance. With all bits 0 the tank runs near 4.3 GHz, where the
coil at Q = 10 gives about 245 ohm and the varactors, the gate bias resistors and the
common-mode sense take it to about 200 ohm. 0.8 V peak differential then needs about 3.1 mA of
tail, above the 3 mA budget, and the tail spreads 2.25 to 2.86 mA over the corners.

Two of the settling and gain fixes cost swing as well. The 0.5 kohm gate bias resistors load
the tank through the coupling capacitors, and the 128 um PMOS pair (for start-up gain at the hot
corners) adds loss and capacitance. At tt, all bits 0, Q = 10 the swing went 0.733 V (first
redesign), 0.725 V (1.95 kohm), 0.673 V (0.5 kohm and 128 um PMOS) and 0.668 V as drawn.

## Figures as drawn (V peak differential, 24 ns runs from a 10 mV kick)

| corner | all bits 0, Q = 10 | all bits 0, Q = 12 | all bits 1, Q = 10 |
|---|---|---|---|
| tt | 0.668 | 0.757 | 0.847 |
| ss_hot | 0.551 | 0.636 | 0.724 |
| ff_cold | 0.714 | 0.799 | 0.904 |
| ss, -40 C, 1.14 V | 0.687 | | 0.849 |
| ff, 125 C, 1.14 V | 0.529 | 0.597 | 0.685 |

## Figures at the bench
The DCO bench on the core with its tail at 28.25 units (commit 4e8d380), V peak differential over
13 to 16 ns:

| corner | all bits 0, Q = 10 | all bits 0, Q = 12 | code nearest 5 GHz | all bits 1, Q = 10 |
|---|---|---|---|---|
| tt | 0.663 | 0.752 | 0.780 | 0.844 |
| ss_hot | 0.547 | 0.632 | 0.655 | 0.721 |
| ff_cold | 0.709 | 0.794 | 0.841 | 0.900 |
| ss, -40 C, 1.14 V | 0.681 | 0.775 | 0.765 | 0.845 |
| ff, 125 C, 1.14 V | 0.525 | 0.593 | 0.639 | 0.682 |

## Status
Not met. The hot 1.14 V corners are lowest. There the common-mode loop, with its offset, holds
the header partly off (0.18 V across it at ss_hot, all bits 0), which leaves the pair less
headroom. The divider and the output buffer have
been checked at 0.8 V of input only; a run of each at 0.53 V is needed, or a tank with less loss
at the low end (fewer coarse units on at code 0, a higher-Q coil).

## Runs
Scratch transients of dco_core, bias and coil with 30 fF loads per side in run folder p2a
(t_L6b_*, t_v1_*, t_v4_*, t_E_*).
