# Output buffer: series enable switch starved the tail mirror

The first cut put an NMOS switch (2/0.13 um, gate on en) in series between the ib pin and the mirror diode, so
that the bias current stops when the buffer is off. At ss_hot the switch had only 0.63 V of gate drive above the
diode and needed 0.5 V across it: the ib pin rose to 1.0 V, the PMOS source of the bias block left saturation
and the mirror got about 30 uA instead of 50 uA. The CML swing fell to 0.27 V and the outputs toggled at
1.6 GHz. The quick probes had not shown it because they fed ib from an ideal current source.

Fix: the diode sits directly on the ib pin (about 0.55 V at 50 uA, inside the bias block's headroom) and a
transmission gate, which carries no DC current, connects it to the tail gate line; an NMOS pulls the line to vss
when off. With en low the bias current still flows in the diode if the bias block is on.

Run: benches/run_block.sh outbuf ss_hot (freq_ghz = 1.61 and duty 21 % before; 5.00 and 51.1 % after).
