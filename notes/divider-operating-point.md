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

## With the restart register

After the restart register and the symmetric master latch went in, the operating point failed again,
now at tt and ff_cold. At tt gmin stepping and source stepping both failed and ngspice fell back to
its transient operating point; at ff_cold true gmin stepping failed before source stepping found a
solution. Every check of the deck passed, but run_block.sh reports a run whose log holds such
warnings as failed.

Cause: at DC the master latch rests at its balance point, the CML-to-CMOS stage puts o at 0.35 to
0.55 V, and both c and its free-running copy cf sit at vdd. With its clock high a TSPC stage drives
neither x nor y once their pull-downs are off, and the series nodes between its stacked devices float
too. The restart register's five stages on cf doubled the chain's five, so about fifty nodes are held
only by leakage and the 1 Tohm shunt, and Newton finds no direction among them. With 10 Gohm on the
x, y and series nodes of all ten stages alone, the rest at 1 Tohm, the operating point converged by
dynamic gmin stepping at tt in 3 s. The same shunt on the chain's stages alone or on the register's
alone did not help, and starting values from a converged solution (.nodeset on every divider node)
did not either.

Fix: the divider bench sets `.options rshunt=1e10`, as the DCO bench already does for the same nodes.
Its 0.1 nA a volt moves a 1 fF dynamic node by less than 1 mV within the longest hold in the chain, a
few nanoseconds. The operating point now converges by dynamic gmin stepping at all five corners, in 1
to 8 s, against 17 s at tt and 12 s at ff_cold before. The tt case at 5.6 GHz and 0.8 V, rerun with
the new shunt, gave the figures of the run from the transient operating point to within 0.02 % (power
1.5813 against 1.5812 mW, count from the release 21.218 input cycles in both). The netlist is
unchanged.

Runs: operating point of the bench netlist at each corner (5.6 GHz, 0.5 V) with 1 Tohm, 100 Gohm
(converged at tt in 9 s) and 10 Gohm shunts, and at tt with the partial shunts and starting values
above; then the full deck with 10 Gohm, in the cases of the restart release note.
