# Divider restart: one-shot length moved with corner and with restart's phase

The restart one-shot is hold_d, a static NOR of two register outputs, and the flop rg registers it
into the clock gate gateb. A TSPC flop's input stage follows its input only while its clock is
low, so hold_d must settle within about half a CML cycle after the cf rise that moves it.

First, with hold_d = r1 and not r4 and r4 from a minimum flop (0.3 um) through a minimum NOR,
hold_d fell too late at ss_hot, 5.6 GHz. rg saw it one cycle late and the clock gate lasted four
CML cycles (8.1 input cycles) instead of three (6.1 at tt). The count from the release to the next
div64 rise was still the same for every restart (23 at ss_hot, 21 at tt), but the release came a
CML cycle later at ss_hot. Fix: r4 is 0.5 um wide and the NOR's devices 0.4 to 1 um.

Then at ss_cold, 5.6 GHz, 0.5 V, one restart of nine (CML phase 0.64) gave a gate of 8.2 input
cycles against 6.2 for the other eight. That restart rose close to r1's sampling edge, and r1
resolved late. It fed both the NOR and r2, which read the marginal level two ways, so the gate
began on one cycle and ended as if restart had been seen a cycle later. The count from the
release was still 22 for all nine. Fix: r1 feeds r2 alone and hold_d = r2 and not r4. The preset
then lasts two CML cycles and the clock gate two, and the release comes on the same cf rise as
before, so the timing from restart's rise is unchanged.

Runs: the short copy of the divider deck (three restarts) at ss_hot, then the full deck at
ss_cold, both at 5.6 GHz and 0.5 V, before the fixes; after them, the full deck at the corners of
the restart note.
