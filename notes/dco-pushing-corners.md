# DCO supply pushing over the corners (open at the crossings)

## Cause
In the first cut the tail sat in triode and the PMOS pair ran straight from vdd. A supply step
raised the tail current, the swing and the tank common mode together, and the varactors'
large-signal capacitance followed all three: about -110 MHz/V at tt.

## Fix
The redesigned core keeps the tail in saturation, so the current no longer follows the supply,
and the common-mode target is vdd less a fixed drop, filtered to vdd, so that the on-state
varactors, whose bit lines and wells sit at vdd, see the same bias at any supply.

Pushing at coarse 32, fine 128, from two 24 ns runs at vdd and vdd + 30 mV on every supply of
the deck, frequency over 16 to 24 ns (the fixed 8 ps step cancels trap's error in the
difference):

| corner | frequency (GHz) | pushing (MHz/V) |
|---|---|---|
| tt | 4.817 | -12.6 |
| ss_hot | 4.857 | +11.7 |
| ff_cold | 4.733 | -6.2 |
| ss, -40 C, 1.14 V | 4.974 | +90.9 |
| ff, 125 C, 1.14 V | 4.698 | -50.6 |

The three CI corners are within the plan's 20 MHz/V. The two crossings are not. At ss, -40 C the
header is fully on, so the common mode rises with the supply only through the pair, and at
ff, 125 C the loop sits at the edge of its limit. We have not traced which part moves the
frequency there.

## Runs
Scratch transients of dco_core, bias and coil in run folder p2a (t_L6b_*_2_10 and
t_L6b_*_2_10_dv30).
