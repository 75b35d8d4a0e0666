# Divider: no start at ff and 125 C

At the ff / 125 C / 1.14 V crossing the divider did not start from its operating point at 5 GHz:
the latch outputs moved together with a differential part of 20 mV, and the bench found no div32
edges. Kicked from a large differential initial state, the same netlist divided correctly.

Cause: fast devices at 125 C with bcs resistors give the lowest latch gain of all corners (lower
mobility raises the overdrive at the same current, and rppd is at its low end). With 6 um latch
pairs and 1.26 kohm loads the balanced orbit of the two latches was stable there, so the 4 % load
offset could not push the divider out of it.

Fix: latch pairs of 8 um (25 uA/um at full tail current) and 1.46 kohm loads (0.45 V swing). From
the operating point the latches now reach a 0.15 V differential within 1.0 ns at ff / 125 C and
within 0.35 ns at tt, for 4.3 to 5.8 GHz and both tank swings.

Run: 5 ns transients from the operating point at ff / 125 C / 1.14 V, 4.3, 5.0 and 5.8 GHz with 0.8 V
and 1.2 V differential peak, then the divider bench at every corner.
