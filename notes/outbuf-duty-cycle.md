# Output buffer: duty cycle 60 % without correction

Without correction both outputs were high for 56 to 62 % of the period at tt (and 22 to 74 % at ss_hot). The
CML output is not symmetric (its tail leaves saturation near the crossing) and every DC-coupled inverter with
an incomplete swing shifts the crossing further, the same way on both paths, so a differential correction
would not see it.

Fix: each path has its own loop. The output is low-passed (100 kohm, 50 fF), an OTA compares it with vdd/2
and drives a 1 pF integrator with a 33 kohm zero, and two long trim devices (gates on the integrator) pull a
small current into the input of the last self-biased stage, which moves its operating point.

Three versions failed on the way:
- Driving the first stage's bias directly from the integrator: the chain's DC gain made the loop gain huge,
  the chain stopped toggling and the loop ran a 30 ns limit cycle.
- A 200 kohm resistor from the integrator to the stage input: it loaded the OTA to a gain near 7 and left
  51 % duty.
- Trim at the first of the self-biased stages, with one AC coupling only: at ss_hot the loop ran a 60 ns
  limit cycle because the chain passed the clock only in a narrow bias window.
- Trim at the third self-biased stage with a 0.5 pF integrator: at ss_hot the loop still wandered by 80 mV
  at the filter output; 1 pF settles in about 200 ns.

Run: benches/run_block.sh outbuf CORNER (duty_p_pct and duty_n_pct), and the 120 ns probes of the loop nodes.
