# TDC bench: a clk_ref2 cycle costs what the always-on parts cost

The TDC bench simulates the block on transistors for one clk_ref2 cycle (12.8 ns) per transfer
point, at reltol 1e-4 as set in the note "TDC: default ngspice tolerances mistimed the vernier by a
fifth". A setup run of ten cycles gives the clk_ref2 frequency with en low, the dither levels, the
zero, a first estimate of the step and the restart under hold. Two sweeps then run side by side: the
fine sweep at a fifth of a step within 60 ps of the zero, points 0.9 step apart out to 12.5 steps,
and five coarse points out to 11 ns on each side. At tt that is 91 cycles.

## Where the time steps go

At tt a cycle that measures takes about 290 accepted time steps and a cycle with en low about 205.
The reference buffers, the divide-by-two flop, the clock buffer, the preset pulse and the div64
input switch in every cycle, at each of the four reference edges and both div64 edges, and each of
these edges costs 20 to 60 steps while it ripples through a few gates. The vernier and the arbiters
add about 90. Device evaluation takes 92 % of the CPU, so the cost of a run follows the number of
Newton iterations.

## Simulator options and sources

We ran the same deck (one cycle with en low, then six points from -47 to +66 ps around the zero,
tap times of both lines saved) at tt with each change alone, two ngspice at once, and compared the
first and last taps of both lines with the deck as it was.

| change | CPU | accepted | rejected | iterations | largest tap move | tap-10 skew move | step from the taps |
|---|---|---|---|---|---|---|---|
| none (reltol 1e-4, trap, 500 ps maximum step) | 64 s | 2262 | 655 | 11991 | | | |
| vntol 1e-5, abstol 1e-10 | 59 s | 2262 | 652 | 11549 | 1.0 ps | 1.2 ps | 0.08 ps |
| reltol 2e-4 | 52 s | 1777 | 445 | 9562 | 19 ps | 5.3 ps | 0.33 ps |
| reltol 1e-3, trtol 1 | 54 s | 2028 | 535 | 10300 | 10 ps | 6.0 ps | 0.61 ps |
| maximum step 2 ns | 67 s | 2221 | 653 | 11869 | 0.8 ps | 0.9 ps | 0.08 ps |
| gear | 91 s | 3127 | 1125 | 16669 | 8.5 ps | 3.1 ps | 0.26 ps |
| source edges 100 ps | 68 s | 2202 | 709 | 12059 | | | |
| ref high 0.8 ns | 58 s | 2123 | 565 | 11025 | 2.3 ps | 2.8 ps | 0.32 ps |
| ref and div64 high 0.8 and 1.2 ns | 59 s | 2129 | 593 | 11171 | 5.4 ps | 2.7 ps | 0.29 ps |

Every change but the slower edges read the same six codes. The slower edges moved the div64 edge
itself, so their points fell elsewhere and their taps are not compared. A looser reltol saves a fifth
at most, moves the taps by 10 to 19 ps and the tap-10 skews by up to 6 ps, a spread that a 2 ps fine
pitch cannot stand. Gear costs more, and neither a longer maximum step nor slower source
edges saves anything. The last two rows show how far the taps move when only the pattern of time
steps changes: a reference fall during the vernier run moves nothing in the circuit, yet the
tap-10 skew moved by up to 2.8 ps and the step from the taps of one cycle by 0.3 ps. That is the
scatter of reltol 1e-4 itself.

The bench now runs with vntol 1e-5 and abstol 1e-10, and ref and div64 fall 0.8 ns after they rise,
inside the busy stretch after each clk_ref2 edge. The block uses only their rising edges.

## Cycles

- The dither runs through levels 1, 2, 3 and 0, so the cycle at level 0 gives the zero and is also
  the reading before the restart. The setup run has ten cycles instead of eleven.
- The sweeps used to start with en high, so the first clk_ref2 rise left the PFD's down output set
  and the first point of each sweep was a lead-in that the bench discarded. Each sweep now holds en
  low through its first cycle, and every cycle after it is a point.

## Before and after at tt

| figure | before | after |
|---|---|---|
| step_ps | 10.962 | 11.075 |
| tdc_step_span_ps | 10.795 | 10.847 |
| bin_min_ps, bin_max_ps | 5.04, 11.59 | 5.26, 12.39 |
| zero_ps | 193.7 | 193.7 |
| dither shifts (ps) | 3.14, 5.23, 8.80 | 3.10, 5.17, 8.73 |
| dither_1..3_steps | 0.286, 0.477, 0.803 | 0.280, 0.467, 0.788 |
| thresholds of codes -12 and +12 (ps) | -116, +116 | -117, +117 |
| restart, codes before and after | +5, +5 | +5, +5 |
| cycles | 92 | 91 |
| CPU | 12.53 min | 10.37 min |

The zero and the dither shifts agree to 0.1 ps. The step moved by 1 %, within the scatter above and
the change of the fine grid that follows the setup run's estimate (11.37 ps before, 11.48 after).
The bins are read from points 2.3 ps apart, so each edge is known to about 1.1 ps and each width to
about 2.3 ps. No bin differs by more than 2.4 ps between the two runs.

## Budget

| corner | cycles | CPU before | CPU after | fine points | CPU of the fine sweep |
|---|---|---|---|---|---|
| tt | 91 | 12.5 min | 10.4 min | 53 | 6.1 min |
| ss_hot | 79 | 10.1 min | 9.0 min | 39 | 4.5 min |
| ff_cold | 103 | 14.7 min | 12.4 min | 69 | 8.3 min |

A sweep cycle costs 6.9 to 7.2 s at the three corners, and the setup run about a minute. The fine
sweep alone takes more than the 5 CPU minutes that the CI budget allows the whole bench at tt and
ff_cold, and the outer and coarse points add 2.7 to 3.2 minutes at each corner. The budget cannot
be met while the fine sweep keeps a fifth of a step over 60 ps on each side of the zero.

We checked on the fine sweeps of these runs what a sweep that refines only where the code changes
would need. Every fourth point first, then two rounds that halve each interval with a code change
in it, give the same bins from 37 points instead of 53 at tt, 28 instead of 39 at ss_hot and 48
instead of 69 at ff_cold. That saves 1.3 to 2.5 CPU minutes a corner, adds two rounds of decks one
after the other, and leaves the transfer between the changes of code unsampled. The bench does not
do it, since even then no corner comes within the budget.

## Sample runs

A sample run simulates two cycles at pin offsets of +0.6 and -0.2 ns, where START and STOP run the
whole of both lines without an arbiter deciding near its tap, and takes the step of each of the
eleven stages from the rising edges at START, STOP and every tap. It prints the smallest stage step
(step_min_ps, a reversal at 0 or below) and the largest over the mean (step_max_ratio), and costs
about 0.4 CPU minutes. The arbiters' own offsets are not in these figures.

| run at tt | stage steps (ps) | step_min_ps | step_max_ratio |
|---|---|---|---|
| nominal | 10.85 11.40 10.90 10.83 10.83 11.86 11.57 11.04 12.41 10.17 11.99 | 10.17 | 1.102 |
| sample 1 | 10.89 8.62 10.83 11.41 13.52 10.10 12.92 9.47 8.96 6.65 16.73 | 6.65 | 1.532 |
| sample 2 | 8.49 10.43 10.81 10.92 7.87 7.44 10.59 9.20 11.38 10.93 12.26 | 7.44 | 1.223 |
