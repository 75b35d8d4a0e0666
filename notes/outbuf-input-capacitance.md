# Output buffer: input capacitance at the limit

With the input coupled through 60 fF and a 6 um pair biased at 0.7 vdd, the AC analysis gave 15.0 fF per
side at tt (limit 15 fF): the higher gate bias and the Miller gain of the first CML stage raised the gate load.

Fix: the pair is 4 um (it still switches the full 1 mA because its gates sit at 0.8 V). Input capacitance is
12.4 fF at tt, 12.0 fF at ss_hot and 12.7 fF at ff_cold.

Run: benches/run_block.sh outbuf tt (cin_ff).
