# Review findings and their tests

The findings of the plan's first review (R1 to R12) and the test or run that covers each. The failing
cases and fixes themselves are in the design review (doc/design_review.rst), with the second round's
cases S1 to S5. "Open" means the covering test does not exist yet; each open item also stands in
signoff/pending.

| id | finding | covering test or run | status |
|---|---|---|---|
| R1 | trim saturated the TDC at ff_cold | logic bench trim cases at G = 0.05, 0.13, 0.26 (and 0.02, 0.5 to trim_fail); model bandwidth and peaking at ss_hot and ff_cold | open: trim and logic bench not built |
| R2 | TDC arming made a false equilibrium | TDC bench: `tdc.tdc_reversals` over ±12.8 ns of div64 offset, fine steps within ±200 ps, at every corner; the PFD front end is in spice/tdc.spice | STATUS_R2 |
| R3 | slip counter had a false lock point | logic bench sweep of start phase, start error and gain; model cold start | open: no slip counter exists (the PFD replaced it); the bench and model are not built |
| R4 | band search looped at a coarse carry | logic bench carry case and dead-DCO case | open: band search not built; fine LSB and range are measured by the DCO bench |
| R5 | logic could not start | TDC bench: `tdc.clk_ref2_en0_mhz` at every corner | STATUS_R5 |
| R6 | band search too slow | model cold start, time per step at every corner | open: band search and model not built |
| R7 | coil centre tap disabled the PMOS pair | DCO bench: `dco.tank_cm_v`, `dco.v_max_v`, `dco.swing_v`, bank ratios at every corner; spice/coil.spice has no centre tap | STATUS_R7 |
| R8 | TDC step had no margin at ss_hot | TDC bench `tdc.step_ps` at the three corners (row tdc_step) | STATUS_R8 |
| R9 | one instance per bank bit | DCO bench with 16 mismatch samples (rows bank_monotonic, bank_steps); `dco.varactor_count` | STATUS_R9 |
| R10 | coarse range needed more ΔC | DCO bench `dco.c_fixed_ff`, `dco.fixed_share_pct`, bank ratios; range rows at ss_hot and ff_cold | STATUS_R10 |
| R11 | drift hid the correction in ten cycles | loop bench: two transistor runs at +4 and −4 TDC steps, `loop.correction_ps` (row lock_sign) | STATUS_R11 |
| R12 | CI had no time margin | CI wall time on a clean clone and each bench's minutes, in the README | STATUS_R12 |
