# Output buffer at ss, -40 C, 1.14 V: too little CML swing for the inverter chain

The buffer is two CML stages, three AC-coupled self-biased inverters with a duty loop on the third,
a predriver and a driver. At ss, -40 C and 1.14 V its outputs stopped toggling. The limit cycle of
the duty loops was a symptom. The self-biased inverters sit at their trip point with both devices
near threshold at this corner, so their gain at 5 GHz is low and they pass the clock only with a
large swing from the second CML stage. With less, the chain drops edges, the loop filter sees a
level instead of a clock, the integrator winds up, and the trimmed stage flips the output now and
then.

## Cause
Two things starved the CML stages at this corner.
- The tails ran out of headroom. The pairs need a large Vgs at ss and -40 C, so the tail nodes sat
  near 0.1 V and the tails left saturation.
- The tails were mirrored from ib_buf, and the bias block's ib_buf follows its beta multiplier. It
  gives 51 uA at tt, 61 uA at ss_hot, 48 uA at ff_cold, 32 uA at ss_cold and 85 uA at ff_hot. The
  buffer bench fed an ideal 50 uA, so it never saw the 36 % shortfall at ss_cold, nor the 70 %
  excess at ff_hot that would take a mirrored buffer over its 8 mW there.

On the bias block, the first-cut netlist and a version with the headroom changes below (wider mirror
unit, gate bias 0.78 vdd, 16 um second pair, 550 ohm second loads, 100 fF coupling) both stop at
ss_cold. Each gives at most two edges an output after 250 ns, and the supply current falls to 1.49
and 1.80 mA.

## Fix
We kept the headroom changes and stopped mirroring the tails from ib. A tenth-scale replica of the
first stage at its balance point (two tail units, a 0.8 um device with its gate at the pair's bias,
11.4 first-stage loads in rppd) and a five-transistor amplifier set the tail gate line nb so that
the replica drops 0.4 vdd, against a reference taken from the gate bias divider. The replica's load
is twice the scaled pair of loads, so that the amplifier's inputs sit near 0.6 vdd, where its NMOS
pair keeps some drain headroom. At the operating point with the inputs balanced, the first stage
then carries 0.77 to 0.83 mA at every corner, whatever ib_buf is. The tails work in triode, so the
second stage's current follows its own tail voltage. It is 1.41 to 1.43 mA at tt and ff, 1.80 mA at
ss_hot and 2.35 mA at ss_cold, which is where the chain needs it. ib now only biases the amplifier
(16 to 43 uA). The amplifier's error is within 18 mV except at ff_hot, where its output nears its
floor and the replica sits 35 mV low.

When the buffer is off both the amplifier's tail and its supply are switched open and nb is pulled
to vss. With only the tail switched, the amplifier's inputs, which sit at vdd when off, passed
current from the mirror into nb: nb rose to 0.30 V and the tails drew 1.3 mA at ff_hot with en low.

## Runs
Schematic, `benches/run_block.sh outbuf CORNER` with the bias block on its own supply (the bench
now takes ib_buf from it). Tank 0.8 V peak differential through 140 ohm a side, outputs from 250 ns
on, about 7 minutes a run on one core. Run folders build/bench/outbuf-CORNER and outbuf-CORNER-0.3.
The bias netlist of these runs predates the threshold reference that now feeds ib_dco. That change
leaves ib_buf's mirror and its current as they were.

| corner | tank (V peak diff.) | ib_buf (uA) | duty p, n (%) | skew (ps) | 49th rise p, n (ns) | swing (V) | power (mW) | input C (fF) | off current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 51.2 | 50.90, 51.25 | 2.1 | 259.782, 259.682 | 1.29 | 6.55 | 12.4 | 1.23 |
| tt | 0.6 | 51.2 | 50.95, 51.35 | 2.3 | 259.785, 259.685 | 1.29 | 6.48 | 12.4 | 0.78 |
| ss_hot | 0.8 | 60.7 | 50.25, 50.77 | 1.0 | 259.628, 259.728 | 1.13 | 5.62 | 12.1 | 1.92 |
| ss_hot | 0.6 | 60.7 | 50.55, 50.87 | 1.4 | 259.633, 259.733 | 1.11 | 5.51 | 12.1 | 1.59 |
| ff_cold | 0.8 | 48.4 | 50.87, 51.05 | 1.9 | 259.740, 259.640 | 1.36 | 7.84 | 12.6 | 1.00 |
| ff_cold | 0.6 | 48.4 | 50.95, 51.05 | 2.0 | 259.743, 259.643 | 1.36 | 7.78 | 12.6 | 0.49 |
| ss_cold | 0.8 | 32.2 | 50.02, 50.25 | 0.3 | 259.623, 259.722 | 1.21 | 6.21 | 12.4 | 0.48 |
| ss_cold | 0.6 | 32.2 | 50.10, 50.25 | 0.4 | 259.627, 259.727 | 1.20 | 6.13 | 12.4 | 0.04 |
| ff_hot | 0.8 | 85.2 | 51.30, 51.55 | 2.8 | 259.765, 259.665 | 1.20 | 6.56 | 12.2 | 8.13 |
| ff_hot | 0.6 | 85.2 | 51.40, 51.61 | 3.0 | 259.768, 259.668 | 1.20 | 6.52 | 12.2 | 7.87 |

The swing target went down in two steps because of power at ff_cold, the only corner at 1.26 V.
With a replica drop of 0.4 vdd for a 0.5 vdd swing the buffer drew 9.58 mW at ff_cold (7.96 at
ff_hot), and for a 0.4 vdd swing 8.36 mW (7.05 at ff_hot, 7.17 at tt). At 0.5 vdd the pair could not
carry the target at ss, and nb sat at the rail there. Both toggled at every corner they were run at.
The margin at ff_cold is now 2 %, and the next lever is the static current of the self-biased
inverters, which bias at their trip point.

## At the smallest swing of the current DCO

The current DCO swings 0.53 to 0.71 V peak differential at the low end of its bank, lowest at
ff_hot (0.528 V) and ss_hot (0.550 V), so the 0.6 V rows above no longer lie below its smallest
swing. Its tank common mode runs from 0.454 V at ss_hot to 0.603 V at ff_cold, and the bench had
held it at 0.6 V. We ran the bench at 0.5 V peak differential (amp 0.25 a side) at every corner,
once at 0.6 V and once at the tank's common mode of the corner (0.454 V at ss_hot, 0.471 V at ff_hot,
0.509 V at ss_cold, 0.54 V at tt and 0.603 V at ff_cold). Both outputs toggle in all ten cases with
the netlist unchanged. The 60 fF coupling capacitors block the tank's DC level, and every printed
figure at the tank's common mode equals the one at 0.6 V, so the table gives each corner once.

| corner | tank (V peak diff.) | ib_buf (uA) | duty p, n (%) | skew (ps) | 49th rise p, n (ns) | swing (V) | power (mW) | input C (fF) | off current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 51.2 | 51.00, 51.40 | 2.4 | 259.787, 259.687 | 1.29 | 6.43 | 12.4 | 0.48 |
| ss_hot | 0.5 | 60.7 | 50.70, 50.90 | 1.6 | 259.637, 259.736 | 1.09 | 5.40 | 12.1 | 1.34 |
| ff_cold | 0.5 | 48.4 | 50.95, 51.05 | 2.0 | 259.744, 259.644 | 1.36 | 7.74 | 12.6 | 0.23 |
| ss_cold | 0.5 | 32.2 | 50.25, 50.35 | 0.6 | 259.632, 259.732 | 1.19 | 6.06 | 12.4 | 0.00 |
| ff_hot | 0.5 | 85.2 | 51.45, 51.70 | 3.1 | 259.770, 259.670 | 1.20 | 6.49 | 12.2 | 7.71 |

Below 0.5 V the buffer fails first at ss_cold. It still passes there at 0.4 V (duty 50.30 and
50.40 %), but at 0.35 V it drops edges (4.94 GHz, duty 36 and 67 %). At ff_hot it passes at 0.35 V.

Runs: `benches/run_block.sh outbuf CORNER amp=0.25 [vcm=V]` at 5 GHz, run folders
build/bench/outbuf-CORNER-0.25[-V], 6.5 to 8 minutes a run on one core. The duty at ff_hot sits
1.3 % inside its limit, as it did at 0.8 V.
