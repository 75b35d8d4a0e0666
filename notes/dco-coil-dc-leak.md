# Coil model leaked 150 uA from the tank to ground

## Cause
The first coil model put each substrate branch as 40 fF in parallel with 10 kohm from lp and
ln to node 0. A real winding reaches the substrate only through its oxide, but the model gave
the floating tank a DC path: with the tail off (en low) the core still drew 153 uA, all of it
through those resistors, and with the tail on it pulled the tank common mode down.

## Fix
Each substrate branch is now the oxide capacitance (40 fF) in series with the substrate
spreading resistance (50 ohm), which costs about 1 % of the coil's loss at 5 GHz and no DC.
With en low the core draws 41 nA.

## Runs
Operating point of dco_core, bias and coil at tt with en low and high (scratch deck).
