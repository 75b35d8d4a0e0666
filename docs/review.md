# Review findings and their tests

The findings of the plan's first review (R1 to R12) and the test or run that covers each. The failing
cases and fixes themselves are in the design review (doc/design_review.rst), with the second round's
cases S1 to S5. "Open" means the covering test does not exist yet; each open item also stands in
signoff/pending.

| id | finding | covering test or run | status |
|---|---|---|---|
| R1 | trim saturated the TDC at ff_cold | logic bench trim cases at G = 0.05, 0.13, 0.26 (and 0.02, 0.5 to trim_fail); model bandwidth and peaking at ss_hot and ff_cold | open: trim and logic bench not built |
| R2 | TDC arming made a false equilibrium | TDC bench: `tdc.tdc_reversals` over ±12.8 ns of div64 offset, fine steps within ±200 ps, at every corner; the PFD front end is in spice/tdc.spice | met on the schematic: 0 reversals at tt, ss_hot and ff_cold in the CI run, and at ss −40 °C and ff 125 °C 1.14 V in hand runs of the same bench; the settling run at ff_cold is not built |
| R3 | slip counter had a false lock point | logic bench sweep of start phase, start error and gain; model cold start | open: no slip counter exists (the PFD replaced it); the bench and model are not built |
| R4 | band search looped at a coarse carry | logic bench carry case and dead-DCO case | open: band search not built; fine LSB and range are measured by the DCO bench |
| R5 | logic could not start | TDC bench: `tdc.clk_ref2_en0_mhz` at every corner | met on the schematic: 78.125 MHz at tt, ss_hot and ff_cold in the CI run |
| R6 | band search too slow | model cold start, time per step at every corner | open: band search and model not built |
| R7 | coil centre tap disabled the PMOS pair | DCO bench: `dco.tank_cm_v`, `dco.v_max_v`, `dco.swing_v`, bank ratios at every corner; spice/coil.spice has no centre tap | in part: the coil floats, the highest node is 1.14, 1.05 and 1.23 V (tt, ss_hot, ff_cold); the common mode is 0.63 and 0.55 V at tt and ss_hot but 0.73 V at ff_cold, above the plan's window, and the swing at ss_hot starts at 0.79 V; open and listed |
| R8 | TDC step had no margin at ss_hot | TDC bench `tdc.step_ps` at the three corners (row tdc_step) | met on the schematic: 10.93, 14.65 and 8.07 ps (tt, ss_hot, ff_cold) in the CI run |
| R9 | one instance per bank bit | DCO bench with 16 mismatch samples (rows bank_monotonic, bank_steps); `dco.varactor_count` | met on the schematic: 636 instances; over 16 samples at tt the smallest step is 0.45 and the largest 1.82 mean steps in the CI run (design targets at least 0.3 and at most 2) |
| R10 | coarse range needed more ΔC | DCO bench `dco.c_fixed_ff`, `dco.fixed_share_pct`, bank ratios; range rows at ss_hot and ff_cold | met on the schematic: fixed capacitance 36 to 39 % of the tank, on/off ratios 2.0 (coarse) and 1.6 (fine), range rows met at the three corners in the CI run |
| R11 | drift hid the correction in ten cycles | loop bench: two transistor runs at +4 and −4 TDC steps, `loop.correction_ps` (row lock_sign) | met at tt and ss_hot on the schematic in the CI run (correction 11.76 and 9.57 ps); open at ff_cold, where the bench finds no operating point; the ±5 LSB preset-offset test and the planted sign flip are not run yet |
| R12 | CI had no time margin | CI wall time on a clean clone and each bench's minutes, in the README | missed: CI took 50 minutes on a clean clone with 8 cores against the 30-minute aim, 44 of them in the loop bench at tt; minutes of each bench in the README; open and listed |
