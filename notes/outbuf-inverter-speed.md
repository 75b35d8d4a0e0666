# Output buffer: inverter chain too slow for 5 GHz

A five-stage ring of 1/2 um inverters runs at 26.5 ps a stage at tt and about 37 ps at ss_hot, so a 100 ps
half period leaves room for only two to three stage delays. The first chain (three inverters, fanout 3, into
70 fF) gave 0.63 V at clk_p at tt. A 5-stage taper at fanout 1.5 to 1.8 reached the rails at tt, but at ss_hot
every stage after an AC coupling had a gain near 1 at 5 GHz, and a version with larger coupling capacitors
(their bottom plates loading the previous stage) let the swing decay from stage to stage.

Fix: a second CML stage (1.2 mA, 500 ohm) gives a clean 0.4 to 0.6 V swing. Three AC-coupled self-biased
inverters of equal size (fanout 1, gain about 1.6 at ss_hot) build the swing before a gentle taper (3, 5, 10
units) into the load. Every AC-coupled stage sits at its own trip point, so DC offsets do not pile up along the
chain.

Run: quick probes at ss_hot printing the swing of each stage (stage gain 0.7 to 1.1 before, 1.3 to 1.6 after).
