# Trim: a held-code residue sent a ramp into the time-out

Trim starts after 8 updates within one TDC step, which bounds the mean frequency error over those
updates to about 0.25 step an update. The held code may therefore sit up to about 0.25/G LSB from the
lock code (1.8 LSB at G = 0.14, 5 LSB at G = 0.05). With a residue r the ramps take 8/(G(s + r)) and
8/(G(s − r)) updates, and the trim mishandled that in two ways:

- The first ramp at a step was judged alone. A residue that sped it up brought it under 12 updates
  and halved s, although the pair of ramps read N above 12. At s = 2 the ramp against the residue
  runs at G(2 − r) steps an update, which needs more than the 64-update time-out above about 1.1 LSB
  at G = 0.14. The second attempt entered the same way, and its time-out raised trim_fail and kept
  the default gains.
- Where the ramps did end, a slow ramp into a turn had barely passed its threshold when the step
  reversed, so the fast ramp back crossed its start threshold inside the three ignored readings and
  was counted from a later reading. N read short, and G read up to 18 % high at G = 0.21 with 0.9 to
  1.2 LSB of residue.

With the tt parameter set typed in from the present DCO and TDC (G = 0.142), the logic bench showed
it in 5 cases: trim_g014_residue_minus1p2 and _minus1p4 (two time-outs, trim_fail), the two cases at
G = 0.21 and 1.5 LSB (one time-out each) and trim_g005, whose entry leaves 4 LSB of residue of its
own at G = 0.05 (one time-out). The bench had missed it because its old tt set (G = 0.125) and its
residue cases, at most 1 LSB, sat under the 1.2 LSB that fails at G = 0.14.

Fix, in rtl/trim.sv:
- a ramp is judged only together with the ramp before it, which ran the other way. Their sum of
  1/N gives Gs and their difference Gr.
- the first pair at each step takes r = s(1/N_up − 1/N_down)/(1/N_up + 1/N_down), rounded, out of
  the held code through the trim's offset (at most 7 LSB) and counts again, so the ramps that are
  counted run at equal speeds and neither nears the time-out.
- the step halves only on a pair whose mean of 1/N reads N below 12, as before.
- the correction lands one update after the step, inside the ignored readings. Applied at the step,
  the reciprocal table and the pair's sum sat on the path to the fine code and the setup slack at the
  slow Liberty fell to −0.366 ns.

Tried and left out:
- halving on the pair only when the slower ramp at s/2 would stay within 48 updates, without
  removing the residue. The time-outs went, but G still read 23 % high at G = 0.21 with −1.5 LSB,
  from the short count above.
- going from s = 8 straight to 2 when N at s = 4 would still read under 12. The residue read at
  s = 8, from ramps of 4 to 6 updates, is off by about an LSB, and G = 0.21 at −1.5 LSB timed out
  at s = 2.

Runs (logic bench, RTL on the event model, in the clean-clone CI run at commit 2712f70): 255 cases,
no failure, setup slack 1.648 ns. Ten new cases put the held code at ±0.25/G LSB
at G = 0.05, 0.09, 0.14, 0.21 and 0.26 and read G within −2.2 to +5.1 %. The same case list on the
old trim failed 15 checks in 11 cases. Outside the bench's list, 60 cold starts at tt with the TDC
step at 10.2 to 11.3 ps, the restart count at 29 to 31 DCO cycles and the restart latency at 0 to
1.2 ns all trimmed without a time-out, with G within 15 % (the old trim timed out once).

What is left: the trim is a little longer, because the first pair at each step is measured before
it counts. In the cold starts it takes 1.54, 2.19 and 2.27 µs at the tt, ss_hot and ff_cold sets
(1.57, 1.89 and 2.10 µs before, with the old tt set) against the plan's 2.0 µs, and lock comes at
12.37, 15.62 and 14.85 µs. In the 60 cold starts above it took 1.45 to 3.24 µs (1.28 to 3.12 µs
with the old trim), longest where G sits just above 1/6 and the rule ends at s = 2 with ramps of
about 25 updates. A residue beyond the entry's bound (over 6 LSB at G = 0.05) still times out at
s = 8.
