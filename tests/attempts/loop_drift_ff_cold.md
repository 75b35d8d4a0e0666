# loop_drift at ff_cold

## Attempt 1
- Bench: closed runs from a settled DCO (aligned edge near 20 ns, free-run drift within 19 ppm there),
  started at +4.5 and -4.5 steps from the fitted zero, dither on, restart and hold wired, clk_ref2's
  delay from the free runs.
- Result: drift 123.7 ppm at ff_cold against a maximum of 100 (59.2 ppm at tt). Correction 11.70 ps,
  counts of 32, TDC in range.
- Analysis: both closed runs already run 82 ppm slow at the preset code before the loop changes it
  (4.999506 GHz over 12 to 20 ns against 4.999917 GHz read from the free runs), and the first words
  read +6.5 and -4.5 steps, so the loop also corrects a common lead of one step. See the note
  "Loop bench: common drift above 100 ppm at ff_cold".
- Next: a third free run at the preset code, read over the same window, to separate the straight-line
  reading of the preset from the closed runs' own circuit.
