# Divider restart: release raced the CML clock at ss_hot

The logic realigns div64 to clk_ref2 by pulsing restart for one T_s, from a clk_ref2 fall and at any
phase of the tank (architecture, Loop, Realignment and Restart; design review, finding T2). In the
divider a TSPC register clocked by cf, a free-running copy of the CML clock c, samples restart
through two flops and delays it by whole CML cycles. hold_d = r2 and not r4 presets the TSPC chain
to count 8 for two CML cycles, and the flop rg registers hold_d into gateb, which holds c high
through a NAND from the next cf rise for two CML cycles. Only restart's rise enters the one-shot, so
a restart that stays high because the reference has stopped still releases the chain. The first c
rise after the release counts, and q5 rises nine c rises later, 5.8 to 6.5 ns after restart's rise
at 5 GHz. div64 then runs on, so the rise one period later meets the clk_ref2 rise after restart's
fall, when the TDC's hold has let go.

In the second cut the preset and the clock gate let go together, from one flop through two
inverters. The release came 209 ps after the cf rise at tt and 293 ps at ss_hot, against a CML
period of 357 ps at 5.6 GHz. At ss_hot it fell on ob2's rise, so the low phase of c before the first
count vanished and the chain counted one cycle later than at tt. The count from the release was
still the same for three restart phases, 26 input cycles against 23 at tt, but with no margin left
for the end of the range at 5.8 GHz or for the slower crossings.

Fix: the preset acts from hold_d directly and lets go one CML cycle before the clock gate, and gateb
comes straight from rg's output onto the NAND alone (3.5 um of gates). Its release now follows the
cf rise by about one flop delay, well inside c's high phase, and a later release would only shorten
c's next low phase. The chain's state no longer moves while the gate lets go.

## Runs

`benches/run_block.sh divider CORNER fin=F amp=A`, schematic, nine restarts a run: eight tank phases
an eighth of an input period apart and spread over the CML period, four points of the div64 period,
and a last restart held high to the end. In every run the count from the release to the next div64
rise is the same for all nine restarts (to 0.001 input cycle), and div64 keeps its period after a
restart, twice with restart held high. From restart's rise the first div64 rise comes 13 to 14 CML
cycles and 0.6 to 0.95 ns later, so the rise after restart's fall lands 18.6 to 19.3 ns after
restart's rise at 5 GHz, against 19.2 ns less the logic's own delay to restart.

| corner | input | release to div64 rise (DCO cycles) | restart rise to div64 rise (input cycles) | one-shot (input cycles) | periods checked | div64, div32 period (input cycles) | duty32, duty64 (%) | power (mW) | input C p, n (fF) | deck |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.2 GHz, 0.5 V | 20 | 29.0 to 30.7 | 4.11 | 3 | 64.00 to 64.00, 31.98 to 32.02 | 49.7, 49.8 | 1.47 | 10.0, 10.0 | pass |
| tt | 4.2 GHz, 0.8 V | 20 | 29.0 to 30.7 | 4.11 | 3 | 64.00 to 64.00, 31.98 to 32.02 | 49.7, 49.8 | 1.47 | 10.0, 10.0 | pass |
| tt | 5.6 GHz, 0.5 V | 21 | 29.8 to 31.6 | 4.13 | 4 | 64.00 to 64.00, 31.97 to 32.03 | 49.5, 49.7 | 1.58 | 10.0, 9.9 | pass |
| tt | 5.6 GHz, 0.8 V | 21 | 29.8 to 31.6 | 4.13 | 4 | 64.00 to 64.00, 31.97 to 32.03 | 49.5, 49.7 | 1.58 | 10.1, 10.0 | pass |
| ss_hot | 4.2 GHz, 0.5 V | 21 | 30.0 to 31.8 | 4.17 | 3 | 64.00 to 64.00, 31.97 to 32.03 | 49.4, 49.6 | 1.28 | 10.0, 10.0 | pass |
| ss_hot | 4.2 GHz, 0.8 V | 21 | 30.0 to 31.8 | 4.16 | 3 | 64.00 to 64.00, 31.97 to 32.03 | 49.5, 49.6 | 1.28 | 10.0, 10.0 | pass |
| ss_hot | 5.6 GHz, 0.5 V | 23 | 31.3 to 33.1 | 4.17 | 4 | 64.00 to 64.00, 31.96 to 32.04 | 49.4, 49.5 | 1.35 | 10.0, 10.0 | pass |
| ss_hot | 5.6 GHz, 0.8 V | 23 | 31.3 to 33.1 | 4.16 | 4 | 64.00 to 64.00, 31.96 to 32.04 | 49.3, 49.5 | 1.36 | 10.1, 10.0 | pass |
| ff_cold | 4.2 GHz, 0.5 V | 20 | 28.1 to 29.8 | 4.05 | 3 | 64.00 to 64.00, 31.98 to 32.02 | 49.9, 49.9 | 1.60 | 10.0, 10.0 | pass |
| ff_cold | 4.2 GHz, 0.8 V | 20 | 28.1 to 29.8 | 4.05 | 3 | 64.00 to 64.00, 31.98 to 32.02 | 49.9, 49.9 | 1.61 | 10.0, 10.0 | pass |
| ff_cold | 5.6 GHz, 0.5 V | 20 | 28.7 to 30.4 | 4.07 | 4 | 64.00 to 64.00, 31.98 to 32.02 | 49.7, 49.8 | 1.73 | 10.0, 9.9 | pass |
| ff_cold | 5.6 GHz, 0.8 V | 20 | 28.7 to 30.4 | 4.07 | 4 | 64.00 to 64.00, 31.98 to 32.02 | 49.7, 49.8 | 1.73 | 10.1, 9.9 | pass |
| ss_cold | 4.2 GHz, 0.5 V | 21 | 29.8 to 31.7 | 4.16 | 3 | 64.00 to 64.00, 31.97 to 32.03 | 49.6, 49.6 | 0.95 | 10.2, 10.1 | pass |
| ss_cold | 4.2 GHz, 0.8 V | 21 | 29.8 to 31.7 | 4.16 | 3 | 64.00 to 64.00, 31.97 to 32.03 | 49.6, 49.6 | 0.95 | 10.1, 10.1 | pass |
| ss_cold | 5.6 GHz, 0.5 V | 22 | 31.2 to 32.9 | 4.16 | 4 | 64.00 to 64.00, 31.96 to 32.04 | 49.3, 49.5 | 1.02 | 10.3, 10.2 | pass |
| ss_cold | 5.6 GHz, 0.8 V | 22 | 31.2 to 33.0 | 4.10 | 4 | 64.00 to 64.00, 31.96 to 32.04 | 49.3, 49.5 | 1.03 | 10.2, 10.2 | pass |
| ff_hot | 4.2 GHz, 0.5 V | 20 | 28.5 to 30.3 | 4.11 | 3 | 64.00 to 64.00, 31.98 to 32.02 | 49.7, 49.8 | 1.73 | 10.1, 10.1 | pass |
| ff_hot | 4.2 GHz, 0.8 V | 20 | 28.6 to 30.3 | 4.11 | 3 | 64.00 to 64.00, 31.98 to 32.02 | 49.7, 49.8 | 1.74 | 9.9, 9.9 | pass |
| ff_hot | 5.6 GHz, 0.5 V | 21 | 29.6 to 31.3 | 4.14 | 4 | 64.00 to 64.00, 31.97 to 32.03 | 49.8, 49.7 | 1.85 | 9.8, 9.7 | pass |
| ff_hot | 5.6 GHz, 0.8 V | 21 | 29.3 to 31.1 | 4.14 | 4 | 64.00 to 64.00, 31.97 to 32.03 | 49.8, 49.7 | 1.85 | 9.9, 9.8 | pass |

The restart circuits add 0.16 to 0.21 mW (1.58 mW at tt, 5.6 GHz, against 1.37 at 0.5 V before, and
1.85 mW at ff_hot, 5.6 GHz, against 1.64), from cf, the larger ob2 driver and the register. We have not
split this further. Input capacitance is unchanged.

At tt and ff_cold the operating point first needed ngspice's transient operating point, and
run_block.sh reported those runs as failed on its warnings. The cause was the TSPC nodes of the chain
and of the restart register, which float at DC (Divider: operating point fails at ss and -40 C, With
the restart register). The bench now sets 10 Gohm shunts, and every row above comes from a run whose
log holds no failure. The rows at ss_hot, ss_cold and ff_hot with 0.5 V at 5.6 GHz, and at ss_hot
and ff_hot with 0.5 V at 4.2 GHz, were run with the 1 Tohm shunts before; all others with 10 Gohm.

Not run yet: the crossing target's cases at 4.3 and 5.8 GHz and at the tank's common mode.
