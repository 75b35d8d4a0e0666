# Coil model leaked 150 uA from the tank to ground

## Cause
Each substrate branch of the coil model was 40 fF in parallel with 10 kohm from lp and ln to
node 0. A real winding reaches the substrate only through its oxide, but the model gave the
floating tank a DC path: with the tail off (en low) the first-cut core drew 153 uA, all of it
through those resistors, and with the tail on they pulled the tank common mode down by 5 mV.

## Fix
Each branch is now the oxide capacitance (40 fF) in series with the substrate's resistance
(50 ohm) in parallel with its capacitance (20 fF), returned to a third pin rather than to node 0:
`Xcoil lp ln vss coil q=10`. No DC flows. With en low the first-cut core, bias and coil now draw
41 nA, and the tank sits at 1.085 V, held only by the PMOS pair's leakage (0.767 V and 153 uA
with the parallel form).

## Why the series form hung the operating point
With the series form the tank has no DC path of its own. lp and ln reach a supply only through
the cross-coupled pair, and every other element on them (varactor gates, the coupling
capacitors of the divider and the output buffer, the coil's oxide) is a capacitor. The pair
conducts only once the tail does, and the tail needs the bias block to have left its
zero-current state. During gmin stepping the bias block sits at or near that state, so the tank
floats like the divider's dynamic TSPC nodes, and the homotopy drives it far from any real
voltage. The divider's input resistors then see their terminals past the model's vmax: the
bench's operating-point deck of the first cut (commit 1eead81 netlists, code 35/106, tt) logged
192 such warnings with the series form and none with the parallel form, whose 10 kohm shunts
pinned the tank for the homotopy.

In our reruns with ngspice 45 gmin stepping failed with either coil and source stepping then
finished: 30 s with the series form and 38 s with the parallel form at tt, 21 s and 20 s with
mismatch sample 1. So the 8 CPU minutes recorded for that deck did not come back, and we cannot
say which setting made source stepping run that long then. The dco bench's decks carry
`.options rshunt=1e12` and `.nodeset v(xbias.enb)=0` since, which give the floating nodes a
conductance and start the bias block in its running state. The same deck with the present netlists and
the loop bench's `gminsteps=0` (source stepping only) converged in 12 s at tt, 18 s at ff_cold
and 13 s at ss_hot, but failed after 339 s at ss, -40 C, and failed after 318 s there with the
parallel coil too. With the two lines above it converged in 13 s at ss, -40 C.

## Runs
Operating points in run folder p2a/hang: dco_core, bias and coil of commit 1eead81 with each
coil form, en high and low (en_*.cir); the bench's operating-point deck of the same netlists with
divider and output buffer, tt and tt mismatch sample 1 (c1eead/op_*.cir, ops1_*.cir); the same
deck with the present netlists and `gminsteps=0` at tt, ff_cold and ss, -40 C (opnew_*.cir).
