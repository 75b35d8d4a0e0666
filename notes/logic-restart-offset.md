# Realignment with the divider's real restart

A divider restart that releases its chain a little late puts the first div64 rise behind the
clk_ref2 rise it should meet. The restart input of the divider on transistors is not built yet, so
the event model takes the release one T_s plus a latency of 0 to 1.4 ns after restart's rise, and the
first div64 rise 30 DCO cycles later. A latency of 400 ps puts that rise on the aligned clk_ref2 rise,
and 800 ps to 1 ns puts it 0.4 to 0.6 ns late, beyond the TDC's range of 12 steps (97 to 176 ps).
When the event model was first given such a lag, the logic bench failed 103 checks over 220 cases,
most of them the R3 sweep and the cold starts failing to lock. Every realignment after 16 full-scale
readings put div64 back at the same lag, its readings pushed the integrator the wrong way whenever
the DCO was fast, and the next 16 readings could not pull the lag in. The band edge never moved
either, because each realignment also restarted its count of 32.

Fix, in the sequencer:
- after a realignment that saw no reading in range, the next one waits twice as long, up to 64
  updates;
- after a realignment the integrator ignores full-scale readings of the other sign than the run that
  called it, until a reading comes in range or has that sign, at most 16 updates;
- the band-edge count runs on through realignments and looks at the integrator, within 8 LSB of a
  rail, since a wrong-sign reading at a cycle slip kicks the code itself off the rail.

The logic tolerates the lag, but it is better removed at its source, so the divider's restart
should place the first div64 rise on the aligned clk_ref2 rise.

Run: logic bench, signoff sim logic, build/runs/logic-4: all 223 cases pass with the release latency
at 0, 400, 600, 800, 1000 and 1400 ps; the cold start at ss_hot with 1000 ps locks at 15.5 us.
