# Loop bench: the TDC's zero lies 130 ps from its pins

The loop bench places the reference so that the TDC reads +4 and -4 steps at the first sample. It
first assumed the TDC reads zero when clk_ref2 and div64 rise together at its pins, then calibrated the
zero with a TDC-alone run sweeping clk_ref2 minus div64 from -50 to +50 ps. On the transistor TDC every
reading of that sweep was full scale (q = 12, lead 0), so the fit had no point inside the range.

Cause: inside the TDC the PFD sees its internal ref2 97 ps before the clk_ref2 pin (the sg13g2_buf_4
driving the logic clock) and div64 57 ps after its pin (two input inverters). At the pins the TDC
reads zero near clk_ref2 - div64 = +130 ps (readings -7.5, -3.5, +3.5, +8.5 at +59, +104, +152 and
+203 ps, about 10 ps a step). The loop locks there, which is correct: the lock point is the TDC's zero,
not the pins'.

Fix: the calibration sweeps clk_ref2 - div64 from -150 to +450 ps in 30 ps steps and fits the zero and
the step on the readings inside the range; the closed runs start at that zero plus and minus four
fitted steps.

Run: TDC alone at tt from spice/tdc.spice as of 16:49, offsets -250 to +250 ps in 50 ps steps, 161 ns,
internal nodes xtdc.ref2 and xtdc.div_p saved.
