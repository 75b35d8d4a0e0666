# DCO did not start at ss, -40 C and drew too much at ff, 125 C

## Cause
At rest the coil shorts lp to ln, so the DC-coupled cross-coupled pair of the first cut was a PMOS
diode on top of an NMOS diode on top of the tail. At 1.2 mA a side the two diodes alone need
1.15 V at tt and 1.32 V at ss, -40 C (Vsg 0.73 V, Vgs 0.60 V), against a 1.14 V supply. The tail
sat in triode at rest at every corner, and at ss, -40 C the pair carried only 0.47 mA: the
start-up gain there was 1.09 at the low end of the bank at that end's own frequency. The bias
current spread (see the bias note) added the rest, 3.1 to 3.6 mA at ff, 125 C.

## Fix
The NMOS gates are AC-coupled from the opposite tank node (1.0 pF MIM) and biased through
0.5 kohm from a follower that copies a replica 0.2 V above the tail, so the tail stays in
saturation and the stack needs only the PMOS's Vsg and two saturation voltages. The tail is
28.25 mirror units of ib_dco. The NMOS pair is 128 um and the PMOS pair 128 um. A header above the
PMOS pair limits the tank common mode (see the note on the common-mode loop).

Start-up gain -Re(Y core) / Re(Y coil) at the operating point, at each end's own small-signal
frequency, and the currents at rest (all bits 0):

| corner | all bits 0, Q = 10 | Q = 12 | all bits 1, Q = 10 | Q = 12 | tail (mA) | dco_core (mA) |
|---|---|---|---|---|---|---|
| tt | 2.39 | 2.87 | 4.02 | 4.80 | 2.61 | 2.72 |
| ss_hot | 2.04 | 2.45 | 3.35 | 4.00 | 2.42 | 2.52 |
| ff_cold | 2.63 | 3.15 | 4.52 | 5.41 | 2.84 | 2.97 |
| ss, -40 C, 1.14 V | 2.49 | 2.98 | 4.13 | 4.94 | 2.25 | 2.34 |
| ff, 125 C, 1.14 V | 2.07 | 2.48 | 3.46 | 4.14 | 2.86 | 3.00 |

Every case meets the gain of 2 and the tail its 3 mA, but with little room: ss_hot and ff, 125 C
at the low end of the bank are within 4 % of the gain limit, and the whole core at ff, 125 C
draws 3.00 mA at rest (2.89 mA in oscillation), of which 0.14 mA is the bias of the gate
follower, the replica, the common-mode reference and the error amplifier.

The table above is from the tail of 28.5 units. In oscillation the whole core then drew 3.005 mA at
ff_cold, all bits 0, so the tail went to 28.25 units (one finger less). The DCO bench on that core,
with its own gain deck (the worse of Q = 10 and Q = 12 at each end) and the largest supply current
of dco_core over its transients:

| corner | gain, all bits 0 | gain, all bits 1 | dco_core in oscillation (mA) |
|---|---|---|---|
| tt | 2.47 | 3.89 | 2.70 |
| ss_hot | 2.06 | 3.25 | 2.44 |
| ff_cold | 2.72 | 4.36 | 2.98 |
| ss, -40 C, 1.14 V | 2.78 | 4.09 | 2.39 |
| ff, 125 C, 1.14 V | 2.05 | 3.33 | 2.89 |

Every transient of the bench starts from a 10 mV kick and reaches 90 % of its final swing within
1.3 to 3.8 ns.

## Runs
Operating point and .ac decks of dco_core, bias and coil with 30 fF loads per side at the five
corners of benches/run_block.sh, tank driven by an AC current (run folder p2a, gain.py,
gain_runs/g_L6b_*).
The second table is from `signoff sim signoff/txclk.toml dco --samples 0` at commit 4e8d380 (tt,
ss_hot, ff_cold, and the crossings with `--at`), schematic.
