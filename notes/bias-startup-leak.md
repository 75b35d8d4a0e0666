# Bias: start-up device leaking at ff_cold

The first cut sensed the running state with a 1/1 um PMOS copy (Iref/8, about 3 uA) into node x against a
0.15/10 um NMOS sink. At ff_cold the sink, with its gate at 1.26 V, took about as much as the copy gave, so x
settled at 0.73 V and the start-up PMOS stayed half on. It injected current into the NMOS gate node and raised
ib_dco by 1.5 % (98.1 uA instead of 96.5 uA).

Fix: the sense copy is doubled (2/1 um, Iref/4) and the sink made longer (0.15/20 um). x now sits at 1.13 to
1.23 V at every corner and the start-up device is off once the core runs.

Run: benches/run_block.sh bias ff_cold (v_x = 0.73 V before, 1.23 V after).
