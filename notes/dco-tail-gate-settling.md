# DCO frequency drifted for 10 ns after start

## Cause
When the oscillation builds up, the tail node's mean steps from about 60 mV to 0.2 V. The
Cgd of the 216 um tail device coupled that step onto the tail gate, which recovered only
through the mirror diode and the gate switch. The gate sat 10 to 20 mV off for several ns and
the period was still moving by 0.5 % after 12 ns (all bits 0, tt), so a 5 ns bench run read
the frequency several MHz high and unsettled.

A first bench start with `.ic` on lp and ln made it worse: the operating point forces a
voltage across the coil, whose inductance is a short at DC, and the transient began with a
large coil current and the tail at -0.5 V.

## Fix
An RC filter in the tail gate line (rppd 1 kohm, cap_cmim 0.94 pF, a 2 ns pole) holds the
gate against the 2f ripple and the start-up step. The bench starts the oscillation with a
short current kick across the tank (8 mA, 80 ps) instead of `.ic`, runs 7 ns and measures
over the last 2.5 ns; it fails a run whose period moves by more than 0.2 % across that window.
The drift across the window is now 0.02 to 0.035 %.

## Runs
12 ns transients at all bits 0, tt, with and without the filter (scratch); the dco bench at tt.
