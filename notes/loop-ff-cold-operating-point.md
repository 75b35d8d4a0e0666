# Loop bench: no operating point at ff_cold

## Cause
In the CI run of the loop bench on a clean clone, the ff_cold run stopped at its first deck, the TDC
probe (the whole IP with the TDC enabled, used to find clk_ref2's delay from the reference). ngspice
reported "Transient op failed, timestep too small" with "trouble with node ref_b", the reference
buffer's output, after source stepping failed. The bench turns gmin stepping off (`gminsteps=0`) to
save about a minute of operating point at tt, so at ff_cold source stepping was the only path, and the
divider's TSPC nodes, which float at DC, leave it without a good start. The divider's own bench needs
`.options rshunt=1e12` at cold corners for the same reason. tt and ss_hot passed this deck in the same run.

## Status
Open, and listed as pending for lock_count, lock_sign and lock_tran. The next step is to carry the
same 1 Tohm shunt in the loop decks and to let gmin stepping run again where source stepping fails,
then run the bench at ff_cold.
