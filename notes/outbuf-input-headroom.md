# Output buffer: input pair starved at the tank's common mode

The first cut took the tank lines straight onto the CML pair gates. At 0.6 V common mode a 4 um pair could not
carry the 1 mA tail: the tail node fell to 25 mV, the tail left saturation and the CML output moved only 0.45 V,
so the inverters after it did not toggle. A wider pair would have broken the 15 fF input limit, and at ss_hot
(Vth near 0.5 V) even the 6 um pair carried only 0.46 mA.

Fix: the tank is coupled through 60 fF MIM capacitors and the pair gates are biased at 0.7 vdd through 100 kohm
rhigh resistors from a switched divider. The tail node now sits at 0.15 V (ss_hot) to 0.25 V and the pair
switches the full current. The series capacitor keeps the load on the tank near 12 fF.

Run: benches/run_block.sh outbuf tt (tail 25 mV and no output edges before; full swing after), and the quick
probe of the ss_hot tail node.
