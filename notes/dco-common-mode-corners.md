# DCO tank common mode leaves 0.55 to 0.65 V at the corners (open)

## Cause
The PMOS pair has no current source above it, so in oscillation its mean current must equal
the tail current and the tank common mode settles wherever the PMOS carries that current.
It therefore follows the PMOS threshold and the supply: 0.545 to 0.554 V at ss_hot
(1.14 V, 125 C), 0.63 V at tt, 0.72 to 0.73 V at ff_cold (1.26 V, -40 C). A 0.16 V spread does
not fit a 0.10 V window with this topology. Narrowing the PMOS lowers every corner together
but costs start-up gain at ss_hot (2.17 now, target 2), and widening the NMOS instead adds
fixed capacitance (39 % of the tank at ff_cold, target 40 %).

## Status
Not fixed. We centred the spread (tt 0.63 V) and kept the consequences inside their own
limits: highest node 1.23 V at ff_cold (limit vdd + 0.1 = 1.36 V), coarse on/off ratio 2.05 at
ff_cold and 1.99 at ss_hot, range rows met at every corner. A common-mode loop on the tail
(sensing the tank mean through two resistors) would hold it; not done.

## Runs
`signoff sim signoff/txclk.toml dco --corner X --samples 0` for X = tt, ss_hot, ff_cold.
