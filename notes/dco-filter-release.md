# DCO common-mode target settled for microseconds after enable

## Design
The common-mode target vtarget is vref (vdd less 10 uA in 64 kohm) through a 1 us RC filter, so
that neither the reference device's noise nor the start-up steps of the tail reference reach the
tank. A hold node, charged to vdd while en is low and drained by about 0.2 uA once the tail
reference runs, shorts the filter resistor for the first 0.7 us, so that the filter starts
settled. The gate-bias replica has the same filter and switch.

## Cause
With en low vref and vtarget sit at vdd, and after en vref falls to about 0.56 V. An NMOS switch
with its gate at vdd then has only 0.6 V of gate drive less its body effect, and barely conducts.
In an enable step at tt (dco_core, bias and coil, tank damped by 100 ohm so that it does not
oscillate) vtarget was still 1.095 V at 0.2 us and 57 mV above vref at 3 us. A PMOS switch with
its well at vdd left 20 mV at the release, for the same reason.

## Fix
The reference switch is a PMOS with its well tied to vref, driven by the inverted hold node, and
the filter is 1 Mohm and 1.0 pF instead of 500 kohm and 2.0 pF (the same pole), so that vref
itself settles through 64 kohm in 64 ns while the switch is closed. vtarget is now 0.36 mV above
its final value at 0.8 us, 0.33 mV at 1 us and 0.07 mV at 3 us, most of it the switch's charge
at release. The gate-bias switch sits at 0.19 V and was never the problem (vgate within 0.15 mV
from 0.8 us).

## Runs
3 us enable transients at tt, run folder p2a (rel.py, rel_tt_*.txt): the switch as first drawn,
the PMOS with its well at vdd, and the fix.
