# Divider: operating point fails at ss and -40 C

At the ss / -40 C / 1.14 V crossing the divider bench stopped before the transient: gmin stepping
and source stepping both failed and every node of the last Newton iteration was NaN. At tt the
operating point also needed source stepping, and it converged at ss_hot and ff_cold only after gmin
stepping.

Cause: the TSPC stages are dynamic. At DC their precharge and output nodes have no path but leakage,
which at -40 C on slow devices is far below the simulator's gmin, and the chain of such nodes inside
the stages' high-gain loops leaves Newton without a usable direction.

Fix: decks that include the divider set `.options rshunt=1e12`. A 1 Tohm shunt on every node holds a
TSPC node for 5 ms, so it changes no waveform; with it the operating point converges at every corner
and crossing. The netlist itself is unchanged.

Run: operating point of the bench netlist at tt, ss_hot, ff_cold and both crossings, with and without
the shunt; without it the ss / -40 C case fails with "timestep too small" and NaN node voltages.
