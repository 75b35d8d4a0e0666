# DCO bench over its CPU budget

## Cause
Every transient of the bench now starts from a 10 mV kick and is read only once its drift gate
holds, and the bench needs eight of them a corner: both range ends at Q = 10 and at Q = 12, the
carry pair, and the pushing pair at the code nearest 5 GHz. On the first-cut core, one 11 ns
transient at 8 ps took 57 s of analysis at tt, 53 s of it in device evaluation, because every one
of the 675 PSP instances in dco_core is evaluated at every Newton iteration. The eight runs of
11 ns with the capacitance, gain and bit-line decks took 9.9 CPU minutes at tt (load average
6.6 on 8 cores), against 8, before any run had to wait for its drift.

At 8 ps the readings were also too rough for a 50 ppm gate. trap's error is about 0.5 % there,
and the bench's correction from the accepted steps left a scatter of about 30 ppm from one
1.5 ns half-window to the next wherever the step was limited by the truncation error or a pause
restarted it (all bits 1, and every run after its first pause). The frequency of a 1 ns window,
which the drift at 8 ns needs, scattered by about 25 ppm at 8 ps from the linear interpolation
of its five edges, and by about 2 ppm at 4 ps.

## Fix
Nominal decks simulate dco_core with each set of kit transistors that share nodes, model and
sizes written as one instance of multiplicity m. The varactors of one bit line on one side of
the tank carry the same voltages, so with no mismatch this is the same circuit: 675 instances
become 67. The same 11 ns run at all bits 0 took the same 1408 time points and 5360 iterations
(5359 before), read its frequency 0.7 ppm apart and its swing within 4 uV, in 16 s of analysis
instead of 57. On the core with the follower gate bias and the common-mode limit (695 instances
to 87) a 14 ns run at 4 ps read the same frequency within 0.3 ppm, the same drift at 8 ns within
0.01 ppm, and ran in 34 s with loading and operating point, where the full netlist took 133 s of
analysis alone. Mismatch samples keep the netlist as it is, since each instance draws its own
mismatch there. An extracted dco_core, whose devices sit on nodes of their own, would not merge
and would cost as much as before.

The saving pays for a 4 ps step in every nominal transient. Against the same run without pauses,
the half-window drift read within 7 ppm at every pause from 14 to 26 ns (coarse 35, fine 119, tt),
and each 1 ns frequency moved smoothly from one window to the next.

Counting the drift from the moment the swing reaches 90 % moved the reading to 13 to 16 ns. On the
core at commit 4e8d380 the nominal run then took 5.90, 6.51 and 6.40 CPU minutes at tt, ss_hot and
ff_cold (5.63 and 6.06 at the crossings), every transient read at 16 ns without a pause.

## Runs
Scratch decks at tt: all bits 0 for 11 ns at 8 ps on both netlists, and coarse 35, fine 119 to
26 ns at 4 ps with and without pauses. Then `signoff sim signoff/txclk.toml dco --corner tt
--samples 2` on the core with the follower gate bias and the common-mode limit: 5.07 CPU minutes
for the nominal run (eight transients read at 14 ns, 4.9 minutes of it), and 0.93 and 1.04 for
the two samples, against 8 and 2. At ss_hot and ff_cold the nominal run took 6.80 and 6.37
CPU minutes, every transient again read at 14 ns. A run whose drift gate does not hold by 14 ns costs more: on
the core before that change, whose frequency crept for 30 ns, the same bench took 15.3 CPU
minutes at tt and read at 26 to 35 ns.
