# Coil model leaks 150 uA from the tank to ground (open)

## Cause
Each substrate branch of the coil model is 40 fF in parallel with 10 kohm from lp and ln to
node 0. A real winding reaches the substrate only through its oxide, but the model gives the
floating tank a DC path: with the tail off (en low) the core still draws 153 uA, all of it
through those resistors, and with the tail on they pull the tank common mode down a little.

## Fix tried
Each branch as the oxide capacitance (40 fF) in series with the substrate spreading
resistance (50 ohm): about 1 % of the coil's loss at 5 GHz and no DC; with en low the core
drew 41 nA. The dco bench's transients ran with it, but its operating-point deck (dco_core,
divider, output buffer, bias and coil at the code nearest 5 GHz, tt) did not converge in
8 CPU minutes with no DC path across the tank. The model was put back to the parallel form,
with which every corner run of the bench was made; the series form waits for a `.nodeset`
of the tank in that deck.

## Runs
Operating point of dco_core, bias and coil at tt with en low and high (scratch deck);
`signoff sim signoff/txclk.toml dco --corner tt --samples 0` with the series form (stopped).
