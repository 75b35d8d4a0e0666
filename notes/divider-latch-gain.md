# Divider: first CML latch sizing had too little gain to regenerate

With 2 um track and latch pairs, a 250 uA tail and 1.46 kohm loads, the divider did not divide at
tt with 0.8 V differential input at 5 GHz. The latch outputs stayed within 20 mV of each other.

Cause: the pair sources sit at 0.35 V, so body effect raises the threshold of sg13_lv_nmos to about
0.55 V. At 60 uA/um the devices reach only gm/Id = 6 /V, which with the small swing gave a latch gain
gm·R of about 1.1 and a regeneration time constant near 230 ps, longer than the 100 ps half period.

Fix: track and latch pairs of 6 um (33 uA/um at balance, gm/Id about 8.5 /V), 400 uA tails and
1.26 kohm loads, so gm·R is near 2 by estimate and the latch regenerates within a half period. The clock pair went
down to 2 um, where it still switches fully, to hold the input capacitance at 10 fF.

Run: transient at tt, 5 GHz, 0.8 V differential peak; before the fix the latch output differential
stayed below 20 mV for 6 ns, after it the latch swings 0.36 V and the divider starts within 0.6 ns.
