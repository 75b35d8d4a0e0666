# DCO tank common mode leaves 0.55 to 0.65 V at the 1.14 V corners (open)

## Cause
The PMOS pair has no current source above it, so in oscillation its mean current must equal
the tail current and the tank common mode settles wherever the PMOS carries that current.
It therefore follows the PMOS threshold and the supply. In the first cut it ran from 0.545 V at
ss_hot to 0.73 V at ff_cold, a 0.16 V spread against a 0.10 V window.

## What the common mode must do
The on-state varactors have their bit lines at vdd, so their capacitance follows the tank common
mode less vdd: a 50 mV step moved all bits 0 by 2 % at tt. A common mode held at a fixed voltage
would turn every supply movement into hundreds of MHz/V of pushing, so it must track vdd one for
one, and a 0.10 V window cannot then hold over a 0.12 V supply range.

## Fix and status
A PMOS header above the pair and an error amplifier hold the common mode at or below about
vdd - 0.62 V (the loop's own offset puts it near vdd - 0.66 V). Where the pair alone sits lower
the header is fully on. Tank common mode in oscillation, Q = 10:

| corner | all bits 0 | all bits 1 |
|---|---|---|
| tt | 0.540 V | 0.543 V |
| ss_hot | 0.455 V | 0.466 V |
| ff_cold | 0.603 V | 0.603 V |
| ss, -40 C, 1.14 V | 0.510 V | 0.523 V |
| ff, 125 C, 1.14 V | 0.471 V | 0.475 V |

The window holds at ff_cold, where the supply is high and the thin-oxide and PMOS drain limits
bite (highest node 1.07 V against 1.36 V). tt sits 10 mV under it and the 1.14 V corners 40 to
95 mV under it. Raising the 1.14 V corners needs a lower PMOS Vsg (a still wider pair, more fixed
capacitance) or a target that moves less than the supply, which costs pushing.

## Runs
Scratch transients of dco_core, bias and coil in run folder p2a (t_L6b_*), 24 ns from a 10 mV
kick at a fixed 8 ps step, mean of lp and ln over the last ns.
