# Divider restart: register clock and one-shot output too weak at ss_hot

The divider takes restart from the logic's clk_ref2 domain at any phase of the tank. A TSPC register
clocked by cf, a free-running copy of the CML clock c, samples it, and its one-shot presets the TSPC
chain and holds c high through a NAND in the CML-to-CMOS stage. In the first cut five register
flops of 0.5 to 0.8 um loaded cf with 14 um of clock gates from a 2 um inverter, and one flop's
dynamic output drove the clock gate and all preset devices, about 8 um of gates.

At ss_hot, 5.6 GHz and 0.5 V peak differential, cf swung only from 0.30 to 1.16 V and ob2, which
drives it, reached 1.0 V. A TSPC output is driven only while its clock is high, and the one-shot's
output fell only part way in one such half period and sat at 0.34 V until the next. One restart of
three then split the one-shot into two pulses, and the count from the release to the next div64
rise read 24, 26 and 24 input cycles.

Fix: the register flops are 0.3 to 0.6 um wide (10.5 um of clock gates in all), cf and ob2 have
their own drivers of 3.4 and 4 um, and no flop output drives more than a few gates; the preset
devices hang on static inverters. cf now swings from 0.07 to 1.17 V at ss_hot.

Runs: a short copy of the divider deck with three restarts, at tt (5.6 GHz, 0.8 V) and ss_hot
(5.6 GHz, 0.5 V), before and after the fix.
