# Loop bench: closed runs from a settled DCO

The closed runs used to start at the first div64 rise after 1 ns, near 7.5 ns, while the tank was
still settling, and both runs drifted by about 11 ps an update. The DCO settles to 50 ppm 8 ns after
its swing reaches 90 %, and the loop deck's tank starts near full swing, so we moved the aligned edge
past that point and log how far the free runs have settled there.

## Design

- The logic restarts the divider at 1.35 ns in every run (see the note on the divider's start). The
  div64 rises then fall near 7.7 and 20.5 ns. The aligned edge is the second, the first after
  `ALIGN_AFTER` = 12 ns. The first cannot serve: the TDC's hold, driven by the same restart, clears
  the pair that follows it.
- The free runs last 28 ns and read the preset's frequency over their last 8 ns, which start just
  before the aligned edge. The bench logs each free run's drift at the aligned edge, the frequency of
  the 1 ns windows before and after it against that reading, and the largest over the windows from
  the edge to the end.
- The closed runs start at +4.5 and -4.5 steps from the fitted zero, so that the first word lands
  mid-bin. They run ten reference cycles after the aligned edge, six samples.
- The dither is on in the closed runs from the TDC's enable, so the aligned pair is measured at
  level 0, as the TDC was calibrated, and the levels step from the next update on.
- The bench prints the common drift of the two runs, the slope of the mean of their phase errors
  over the six samples, as `drift_ppm`. It prints the magnitude and logs the sign.

## Runs at tt and ss_hot

| figure | tt | ss_hot |
|---|---|---|
| free-run drift at the aligned edge, 1 ns before / after | +4, +18 / -8, -7 ppm | +6, +4 / -4, -4 ppm |
| largest drift from the edge to the end | +19 ppm | +16 ppm |
| common drift of the closed runs | -27.7 ppm (-0.35 ps an update) | -2.9 ppm |
| correction_ps | 9.62 | 11.15 |
| first word, run high / low | q 4 lead 1 / q 6 lead 0 | q 4 lead 1 / q 5 lead 0 |

The drift of about 11 ps an update at the old start is gone. Both runs landed about 17 ps low at
the first sample, though, at both corners (tt: +198.4 and +103.1 ps against +216.3 and +121.0 ps).
The div64 rise came where the free runs put it, within 1 ps, but clk_ref2 came 17 ps early. The
bench took clk_ref2's delay from the reference source out of the TDC probe, which runs the TDC alone
at a 50 ps maximum step and read 457.2 ps at tt. The free runs, at the closed runs' 4 ps, show
440.0 ps. A kit flop's clock-to-output delay moves by that much with the step (see the note on the
TDC's simulation accuracy). The closed runs now take the delay from the free runs' clk_ref2 rises
after 7 ns. The TDC's zero still comes from the calibration run at 50 ps, against pin times of the
same run.

## Cost

At tt, with dco_core simulated unit by unit as before, the bench took 63.9 CPU minutes and 32.7
wall minutes, against 65.7 and about 37 with the first cut's TDC and the old start. Each closed run
is 13 ns longer (88.3 ns) and each free run 10 ns longer, 46 ns of deck in all, about 11.5 CPU
minutes at 15 s a ns. The new TDC saves more than that: a closed run took 1316 s against 1340 s,
and the TDC calibration 135 s against 324 s.

Runs: `signoff sim signoff/txclk.toml loop` at tt and ss_hot, blocks as of commit 6c0c254, before
the clk_ref2 delay change. With it, and dco_core's parallel devices merged, tt and ff_cold started
mid-bin (q 5 in both runs at tt, q 7 and 5 at ff_cold) and took 37.2 and 38.6 CPU minutes, 20.7 and
21.3 wall minutes. ss_hot was not run again.
