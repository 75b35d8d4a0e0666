# DCO pair starved the tail, then lifted the tank common mode

## Cause
The first pair (NMOS 24 um, PMOS 64 um, both 0.13 um) could not carry the mirrored tail
current. At rest the stack sits at the PMOS self-bias point (Vsg near 0.6 V), where a 0.13 um
sg13_lv_pmos gives only about 14 uA/um. The operating point showed the tail at 15 to 30 mV
(deep triode) and 0.45 to 0.8 mA in the pair instead of 2.8 mA. With NMOS 40 um the start-up
gain at typical was 1.77 with the Q = 10 coil, below the target of 2 at ss_hot.

Widening the PMOS fixed the gain but raised the tank common mode in oscillation to 0.67 V:
the average PMOS current must equal the tail current, so a stronger PMOS settles at a higher
common mode. Widening both (96/96) kept it at 0.67 V.

## Fix
Gain from the NMOS side, common mode from the PMOS side: NMOS 192 um (weak inversion, gm per
current near its best), PMOS 64 um, tail 27 mirror units. At rest the NMOS pair now has the
current the PMOS allows and the start-up gain is 2.9 at typical.

## Runs
Operating point and .ac sweep of the pair sizes at tt, ss_hot and ff_cold (scratch decks,
start-up gain = -Re(Y core) / Re(Y coil) at 5 GHz); the dco bench at typical for each size.
