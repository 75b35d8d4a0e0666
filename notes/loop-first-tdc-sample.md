# Loop bench: the first TDC sample read full scale

In the first closed runs on the behavioural blocks the first TDC sample read q = 12 with lead = 1 in
both runs, although the edges at the TDC pins were 40 ps apart either way. The divider's first div64
edge after its enable came some 13 ns before the first clk_ref2 edge, so the PFD's div64 flip-flop was
already set when the aligned pair arrived, and the vernier measured the whole 13 ns. The logic then
acted on a false +11.5 step error and drove run B away from lock (phase error from -38 to -55 ps).

Fix: the deck holds the TDC's `en` low until 4 ns before the aligned pair (between edge pairs), so the
PFD starts cleared and its first pair is the aligned one.

Run: behavioural loop deck at tt: first samples q = 3, lead 1 (run A) and q = 5, lead 0 (run B);
correction 14.1 ps and every divide-by-32 period 32 cycles.
