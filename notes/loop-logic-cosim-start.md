# Locked-run logic under d_cosim: codes late and unknown at the start

In the first closed deck the bank codes reached the DCO about 1 ns after time zero, and the fine code
only at the first clk_ref2 edge. Two causes: d_cosim delays every output by 1 ns unless its `delay`
is set, and Icarus saw no falling edge on rst_n at time zero (the input starts low), so the filter
register stayed unknown until a clock edge loaded it. The fine code therefore arrived at a time that
moved with the reference phase, and the free-running pass measured the wrong code (a 0.5 % error
between the preset search and the free run).

Fix: the d_cosim delay is 100 ps (a flip-flop's clock to output), the deck pulses rst_n high, low,
high in the first 120 ps, and the logic routes the preset codes straight to its outputs until `run`
is registered, so the codes no longer wait for a clock edge. Since the loop deck runs txclk_ctrl, the
pulse lasts from 4 to 6 ps and a bench wrapper loads the preset codes, the gains and the tracking state
into the logic's registers as it ends, so the codes again need no clock edge.

Run: behavioural loop deck, free run at coarse 30, fine 141: codes present from 1.05 ns in every run
(before the fix, at the first clk_ref2 edge); the preset search then predicted the free-running
frequency within 260 ppm.
