# Loop bench: no operating point at ff_cold, then at tt

## Cause
In the CI run of the loop bench on a clean clone, the ff_cold run stopped at its first deck, the TDC
probe. ngspice reported "Transient op failed, timestep too small" with "trouble with node ref_b", the
reference buffer's output, after source stepping failed. The bench had turned gmin stepping off
(`gminsteps=0`) to save about a minute of operating point at tt, so source stepping was the only path,
and the divider's TSPC nodes, which float at DC, leave it without a good start.

With the TDC of hand-written arbiters and the divider's restart register, the whole IP then found no
operating point at tt either, with the shunt the divider bench uses at cold corners or without it. We
ran the operating point of the free-run deck (whole IP, TDC, reference and logic) with each setting:

| setting | tt | ss_hot | ff_cold |
|---|---|---|---|
| no shunt, source stepping only | fails | | |
| 1 Tohm shunt, source stepping only | fails | 28 s | 30 s |
| 1 Tohm shunt, gmin then source stepping | fails | | 83 s (gmin fails) |
| 10 Gohm shunt, source stepping only | 30 s | fails | 30 s |
| 10 Gohm shunt, gmin then source stepping | 25 s | 99 s (gmin fails) | 62 s (gmin fails) |
| 10 Gohm shunt, KLU, source stepping only, bias enable nodeset | 20 s | 38 s | 28 s |

Each figure is the CPU time of the deck with 0.1 ns of transient. "Fails" means that gmin and source
stepping both gave up and ngspice went on to its transient operating point, which had not finished
after more than six minutes, so we stopped it. Where gmin stepping ran on the whole IP it failed at
the two extreme corners and only added its time before source stepping. The bias block's enable
inverter sits at its trip point while the sources step, since its input is the supply. At ss_hot
source stepping alone failed with the sparse solver even with that node set, and converged with KLU.
The DCO bench, which holds the same bias block and divider, settled on the same settings.

## Fix
Every loop deck sets `.options rshunt=1e10 klu gminsteps=0`, and every deck of the whole IP adds
`.nodeset v(xbias.enb)=0`. A 10 Gohm shunt draws 0.1 nA a volt and holds a TSPC node for
about 10 us, far beyond a loop run. The same settings hold at every corner, with no switch by corner.
The TDC probe and calibration decks (TDC alone) converge with them at all three corners in 11 to 18 s.
