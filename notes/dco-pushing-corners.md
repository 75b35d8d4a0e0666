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

The DCO bench measures pushing at the code nearest 5 GHz, the code the loop runs at, from a pair of
transients at vdd and vdd + 30 mV on every supply (core, bit-line drivers, bias, divider, buffer),
each read over 13 to 16 ns:

| corner | code | frequency (GHz) | pushing (MHz/V) |
|---|---|---|---|
| tt | 41/135 | 4.99947 | +33.0 |
| ss_hot | 39/120 | 5.00114 | +25.7 |
| ff_cold | 46/128 | 4.99881 | +76.9 |
| ss, -40 C, 1.14 V | 31/140 | 5.00290 | +106.2 |
| ff, 125 C, 1.14 V | 48/117 | 5.00129 | -10.6 |

Near 5 GHz more coarse units sit in their high-capacitance state than at 32/128, and the fine
drivers' supply alone moves the frequency by 98 to 166 MHz/V (bench figure fine_supply_mhz_v), so
the figure at the loop's own code is larger than at mid code, and larger at every corner but
ff, 125 C than the plan's 20 MHz/V. It is about a third of the first cut's figure at tt. The spur budget
that uses it comes with the noise budget.

## Runs
Scratch transients of dco_core, bias and coil in run folder p2a (t_L6b_*_2_10 and
t_L6b_*_2_10_dv30).
The second table is from `signoff sim signoff/txclk.toml dco --samples 0` at commit 4e8d380
(schematic), with `--at` for the crossings.
