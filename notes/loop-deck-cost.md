# Loop deck: the whole IP against the first cut

This branch's TDC has 473 transistors with hand-written arbiters, against 888 with twelve kit
flip-flops in the first cut (commit dc2fd2b). Its divider grew from 91 to 164 transistors with the
symmetric master latch and the restart register. The DCO core, coil, bias and output buffer are the
same in both. The TDC alone costs 0.44 of the first cut's CPU an update (see the note on the TDC's
cost). The aim for the whole IP in the loop bench's closing deck was at most 0.7 of the first cut's
CPU a simulated ns at tt. It costs 0.82.

## Decks

- The closing deck as the loop bench at commit 6c0c254 writes it. The whole IP is on transistors,
  the reference runs, the TDC is enabled at 3.52 ns and txclk_ctrl runs through d_cosim, tracking
  from coarse 41, fine 150 with G = 0.146. Trap, `gminsteps=0`, 4 ps maximum step. The preset and
  the edge placement are those of the first cut's closing run at tt that starts four steps high.
- Two copies of it. One holds this branch's netlist. The other holds the first cut's tdc and divider
  subcircuits, with their two instance lines on the old ports (no restart pin on the divider, no
  hold and dither pins on the TDC). Header (tt, 27 C, 1.2 V), options and stop time are the same.
- This branch's copy as the bench writes it found no operating point. Source stepping failed and
  ngspice fell back to its transient operating point, which had not ended after 25 CPU minutes. The
  first cut's copy converged by source stepping in 35 s. We stopped that run. Both copies then
  carried `.options rshunt=1e10`, the divider bench's shunt (see the note on the divider's operating
  point, section "With the restart register"), and both converged by source stepping, this branch's
  in 19 s and the first cut's in 25 s.

## Runs

Each copy ran to 10 ns, stopped there (`stop when time > 10n`), printed `rusage all`, resumed to
35.6 ns and printed `rusage all` again. The window holds two updates of 12.8 ns, and the figures are
the differences. The two copies ran at once as two ngspice processes (nice 10, one thread each), and
the pair ran twice. Other jobs shared the 8 cores, with the load average at 8.3 when the first pair
started and 7.0 when it ended, and at 6.9 and 5.3 for the second pair.

| 25.6 ns at tt | first cut | this branch | ratio |
|---|---|---|---|
| CPU, first pair | 481.1 s | 393.6 s | 0.818 |
| CPU, second pair | 489.7 s | 403.2 s | 0.824 |
| CPU a simulated ns | 18.8 and 19.1 s | 15.4 and 15.8 s | 0.82 |
| accepted steps (none rejected) | 6450 | 6450 | 1.00 |
| Newton iterations | 21860 | 22014 | 1.007 |
| CPU an iteration | 22.0 and 22.4 ms | 17.9 and 18.3 ms | 0.81 |
| whole run with operating point (user time) | 700 and 712 s | 580 and 570 s | 0.81 |

| transistors | first cut | this branch |
|---|---|---|
| dco_core (636 of them varactors) | 697 | 697 |
| divider | 91 | 164 |
| tdc | 888 | 473 |
| bias | 26 | 26 |
| outbuf | 81 | 81 |
| kit inverters of the deck (code bits, reference, enable) | 64 | 64 |
| whole deck | 1847 | 1505 (0.815) |

The step sits at the 4 ps maximum throughout, 252 steps a ns, and both decks take 3.4 iterations a
step. Matrix load is 89 % of the CPU in both, and the CPU an iteration follows the count of PSP
instances at about 12 us an instance in both decks. The ratio is therefore the ratio of transistors,
0.815, and it misses 0.7.

The placement came from the first cut's bench run, so the TDC read full scale in this branch's copy
at both updates of the window and one step in the first cut's. The fine code stayed at 150 in both
copies and the tank ran at 4.99965 GHz in both. Only the TDC's own activity differed, and the steps
and iterations agree to 0.7 %.

## Where the cost is

A pair of free-run copies (the TDC replaced by its div64 input gate, no reference, the logic holding
the preset, the same shunt), run at once in the same way, separates the TDC and the reference from
the rest.

| CPU a simulated ns at tt | first cut | this branch |
|---|---|---|
| closing deck, first pair | 18.8 s | 15.4 s |
| free-run deck | 9.9 s | 10.65 s |
| TDC, reference and their inverters (the difference) | 8.9 s | 4.7 s |

At 10.2 ms a simulated ns for each transistor, this branch's 15.4 s divide as follows.

- The DCO core takes 7.1 s (46 %), and its 636 varactors 6.5 s of that.
- The TDC takes 4.8 s (31 %).
- The divider takes 1.7 s (11 %). Its 73 new transistors add 0.75 s, a sixth of what the TDC saved.
- The output buffer takes 0.8 s, the deck's kit inverters 0.65 s and the bias 0.27 s.

Reaching 0.7 takes 2.2 s a ns off this deck, about 220 PSP instances. The TDC alone would have to
fall to about 250 transistors to do it. The larger share is the varactor bank, which the loop bench
simulates one unit at a time. The DCO bench's nominal decks write each set of parallel identical
transistors of dco_core as one instance of multiplicity m (see the note on the DCO bench's cost,
section "Fix"), 697 instances to 89 with the same equations when there is no mismatch. With that
merge in both copies, a third pair at once (load average 5.3 at its start and at its end) gave the
following.

| 25.6 ns at tt, dco_core merged | first cut | this branch | ratio |
|---|---|---|---|
| PSP instances | 1239 | 897 | 0.72 |
| CPU | 340.6 s | 252.7 s | 0.742 |
| CPU a simulated ns | 13.3 s | 9.9 s | |
| Newton iterations | 21865 | 22018 | |

Both copies read the same TDC words and the same tank frequency as without the merge. Merged, the
TDC holds 53 % of this branch's instances and the divider 18 %. At this deck's cost an instance,
about 50 instances stand between 0.74 and 0.7, fewer than the 73 transistors the divider gained.
Against the first cut's deck as the bench writes it, unmerged, the merged deck of this branch costs
0.53 (9.9 against 18.8 s a ns, from pairs run 20 minutes apart on the same machine).

We ran tt only. Neither the circuits nor the loop bench were changed for these runs.

## In the loop bench

The loop bench now builds every deck on the merged netlist, as the DCO bench does for its nominal
decks. With the settled start (the aligned edge near 20 ns, closed runs of about 88 ns) it took
37.2 CPU and 20.7 wall minutes at tt and 38.6 and 21.3 at ff_cold (`signoff sim` of the loop bench
on the tree of this change), against 63.9 and 32.7 at tt for the same bench unmerged. The closed
runs read the same counts, first words and codes with and without the merge at tt.
