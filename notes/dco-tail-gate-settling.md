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

## Second fix
The filter fix was itself a slow node: the 1 um pass gates sit near 0.48 V, where the PMOS half is
barely on, so the line still recovered with a 10 ns time constant (the gate 6.6 mV high at 2 ns
and 0.85 mV at 22 ns at tt, code 35/106). The redesigned core has no filter resistor and no pass
gates: the tail gate hangs on the mirror diode (about 0.8 kohm) and 0.34 pF, a 0.9 ns node, and
the disable device pulls ib_dco itself to ground. With en low the bias block's output then sinks
into that device, which is harmless since both take the same enable.

## Runs
12 ns transients at all bits 0, tt, with and without the filter (scratch); the dco bench at tt.
