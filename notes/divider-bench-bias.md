# Divider bench: ideal bias current and a 50 ohm tank

The divider bench fed the divider's ib from an ideal 50 uA source and drove the inputs through
50 ohm a side, so it never saw the current the bias block really gives. The bias block's ib_div
follows its beta multiplier over temperature and corner, from 32 uA at ss_cold to 85 uA at ff_hot,
and every count, duty and power figure of the first cut was taken at 50 uA.

We now run the bench on the bias block, which has a supply of its own and carries the DCO's and the
output buffer's mirror diodes on its other two outputs. ib_div reaches the divider through a 0 V
source, and the power figure is the divider's supply current plus that bias current, times vdd. The
tank is driven through 140 ohm a side, half the parallel resistance of the tank at Q = 10. The bench
fails on a wrong ratio, a duty outside 45 to 55 %, more than 15 fF of input capacitance or more
than 3 mW.

The swing is the DCO's. Its smallest swing is about 0.63 to 0.8 V peak differential at the low end
of the bank, so the divider runs at 0.8 V and at 0.6 V, below the smallest swing seen. On the bias
block's current the divider counts 64 and 32 in every case below.

| corner | input | ib (uA) | div64, div32 period (input cycles) | duty32, duty64 (%) | power (mW) | input C p, n (fF) |
|---|---|---|---|---|---|---|
| tt | 5.0 GHz, 0.8 V | 51.2 | 64.00 to 64.00, 31.97 to 32.03 | 49.6, 49.7 | 1.34 | 10.1, 10.0 |
| tt | 4.3 GHz, 0.6 V | 51.2 | 64.00 to 64.00, 31.98 to 32.02 | 49.6, 49.8 | 1.31 | 10.0, 10.0 |
| tt | 5.8 GHz, 0.6 V | 51.2 | 64.00 to 64.00, 31.97 to 32.03 | 49.5, 49.7 | 1.38 | 10.1, 9.9 |
| ss_hot | 5.0 GHz, 0.8 V | 60.6 | 64.00 to 64.00, 31.97 to 32.04 | 49.3, 49.6 | 1.17 | 10.0, 10.0 |
| ss_hot | 4.3 GHz, 0.6 V | 60.6 | 64.00 to 64.00, 31.97 to 32.03 | 49.4, 49.7 | 1.14 | 10.0, 9.9 |
| ss_hot | 5.8 GHz, 0.6 V | 60.6 | 64.00 to 64.00, 31.96 to 32.04 | 49.3, 49.5 | 1.19 | 10.1, 10.0 |
| ff_cold | 5.0 GHz, 0.8 V | 48.4 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.8 | 1.46 | 10.0, 9.9 |
| ff_cold | 4.3 GHz, 0.6 V | 48.4 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.9 | 1.42 | 10.0, 10.0 |
| ff_cold | 5.8 GHz, 0.6 V | 48.4 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.8 | 1.49 | 10.0, 9.9 |
| ss_cold | 5.0 GHz, 0.8 V | 32.2 | 64.00 to 64.00, 31.97 to 32.04 | 49.3, 49.6 | 0.84 | 10.2, 10.1 |
| ss_cold | 4.3 GHz, 0.6 V | 32.2 | 64.00 to 64.00, 31.97 to 32.03 | 49.5, 49.7 | 0.82 | 10.2, 10.1 |
| ss_cold | 5.8 GHz, 0.6 V | 32.2 | 64.00 to 64.00, 31.96 to 32.04 | 49.2, 49.6 | 0.86 | 10.3, 10.2 |
| ff_hot | 5.0 GHz, 0.8 V | 85.0 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.8 | 1.62 | 9.9, 9.8 |
| ff_hot | 4.3 GHz, 0.6 V | 85.0 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.8 | 1.58 | 9.9, 10.0 |
| ff_hot | 5.8 GHz, 0.6 V | 85.0 | 64.00 to 64.00, 31.97 to 32.03 | 49.7, 49.8 | 1.65 | 9.8, 9.8 |

Runs: `benches/run_block.sh divider CORNER fin=F amp=A`, schematic, run folders
build/bench/divider-CORNER-F-A, 1 to 2 minutes each on one core. The divider netlist is unchanged.

## At the smallest swing of the current DCO

The current DCO, a current-limited complementary pair, swings less than the one above. At the low
end of its bank with all bits at 0 it gives 0.53 to 0.71 V peak differential, lowest at ff_hot
(0.528 V) and ss_hot (0.550 V), so the 0.6 V cases no longer lie below its smallest swing. Its tank
common mode also moves with the corner, from 0.454 V at ss_hot to 0.603 V at ff_cold, while the
bench had held it at 0.6 V. The bench now takes the common mode as vcm, with 0.6 V as before.

We ran the bench at 0.5 V peak differential, at 4.2 and 5.6 GHz and at every corner, once at 0.6 V
and once at the tank's common mode of the corner (0.454 V at ss_hot, 0.471 V at ff_hot, 0.509 V at
ss_cold, 0.54 V at tt and 0.603 V at ff_cold). The divider counts 64 and 32 in all twenty cases with
the netlist unchanged. The 24 fF coupling capacitors block the tank's DC level, and every printed
figure at the tank's common mode equals the one at 0.6 V, so the table gives each case once. A rerun
of tt at 4.2 GHz with vcm at 0.6 V gave the same figures as the deck before the change.

| corner | input | ib (uA) | div64, div32 period (input cycles) | duty32, duty64 (%) | power (mW) | input C p, n (fF) |
|---|---|---|---|---|---|---|
| tt | 4.2 GHz, 0.5 V | 51.2 | 64.00 to 64.00, 31.98 to 32.02 | 49.6, 49.8 | 1.31 | 10.0, 10.0 |
| tt | 5.6 GHz, 0.5 V | 51.2 | 64.00 to 64.00, 31.97 to 32.03 | 49.5, 49.7 | 1.37 | 10.0, 9.9 |
| ss_hot | 4.2 GHz, 0.5 V | 60.6 | 64.00 to 64.00, 31.97 to 32.03 | 49.4, 49.7 | 1.14 | 10.0, 9.9 |
| ss_hot | 5.6 GHz, 0.5 V | 60.6 | 64.00 to 64.00, 31.96 to 32.04 | 49.3, 49.6 | 1.19 | 10.0, 10.0 |
| ff_cold | 4.2 GHz, 0.5 V | 48.4 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.9 | 1.42 | 10.0, 10.0 |
| ff_cold | 5.6 GHz, 0.5 V | 48.4 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.8 | 1.48 | 10.0, 9.9 |
| ss_cold | 4.2 GHz, 0.5 V | 32.2 | 64.00 to 64.00, 31.97 to 32.03 | 49.5, 49.7 | 0.81 | 10.2, 10.1 |
| ss_cold | 5.6 GHz, 0.5 V | 32.2 | 64.00 to 64.00, 31.96 to 32.04 | 49.2, 49.6 | 0.86 | 10.3, 10.2 |
| ff_hot | 4.2 GHz, 0.5 V | 85.0 | 64.00 to 64.00, 31.98 to 32.02 | 49.8, 49.8 | 1.57 | 10.1, 10.1 |
| ff_hot | 5.6 GHz, 0.5 V | 85.0 | 64.00 to 64.00, 31.97 to 32.03 | 49.7, 49.8 | 1.64 | 9.8, 9.7 |

The margin below 0.5 V is thin at ff_hot and 4.2 GHz, the DCO's weakest corner. There the divider
miscounts at 0.475 V (59 to 62.5 input cycles a div64 period), at 0.45 V (53 to 54), at 0.4 V (49)
and at 0.35 V (46). At 0.35 V its count matches a free-running rate of about 5.8 GHz input, so the
divider is most sensitive near the top of its range and least at the bottom, where the DCO swings
least. At ss_hot it still counts at 0.45 V and 4.2 GHz, and at 0.35 V and 5.6 GHz at ss_hot and
ss_cold. We have not changed the divider for this, since it counts at 0.5 V at every corner.

Runs: `benches/run_block.sh divider CORNER fin=F amp=0.5 [vcm=V]`, schematic, run folders
build/bench/divider-CORNER-F-0.5[-V], about 1 minute each on one core. The crossing target now also
runs the 0.5 V cases at ss_cold and ff_hot.
