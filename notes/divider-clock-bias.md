# Divider: clock pair headroom at the tank's common mode and at ss_hot

The tank's 0.6 V common mode cannot drive the clock pair directly: a 1 um by 0.13 um sg13_lv_nmos
passes only 16 uA at 0.6 V gate-source voltage, so the clock pair would leave no room for the tail.
We AC couple the tank through 24 fF MIM capacitors and bias the clock gates through 39 kohm.

With the gates at 0.83 vdd the divider worked at tt but at ss_hot the tail node fell to 0.14 V. The
tail was then in triode, the latch swing dropped to 0.25 V and the CML-to-CMOS stage after it lost
pulses at 5.8 GHz.

Fix: the gate bias is now 0.91 vdd (5.5 kohm over 55 kohm), and the mirror diode and tails run at
half the current density (12.5 uA/um, w = 4 um and 32 um at l = 0.5 um), so the tails keep their
current with 0.15 V across them. The clock gates then peak at vdd + 0.3 V
with a 1.2 V tank swing (1.56 V at ff_cold); the clock transistor is on at that instant, so its
gate-source voltage stays below 1.28 V.

Run: 3 ns transients at tt and ss_hot, 5.8 GHz, 0.8 V differential peak, ranges of the latch,
tail and clock gate nodes over the last nanosecond.
