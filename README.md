# ophrys-txclk

ophrys-txclk is an integer-N all-digital PLL for IHP SG13G2. It multiplies a 156.25 MHz reference by 32
and makes the 5.000 GHz half-rate clock of a 10 Gb/s serial-link transmitter, from 1.2 V ± 5 % over
−40 to 125 °C. The oscillator is an LC DCO tuned by binary-weighted banks of sg13_lv PMOS varactors in
inversion mode, with their bulk at vdd and their bit lines driven rail to rail, so that no switch sits
in series with the tank. A 12-stage vernier TDC behind a tri-state PFD compares the divided clock with
the halved reference, and SystemVerilog logic at 78.125 MHz (txclk_ctrl) starts, calibrates, closes and
watches the loop.

```
 ref_in 156.25 MHz ─► tdc: ref buffer, ÷2 ─► clk_ref2 78.125 MHz ─────────────┐
                      PFD ─► 12-stage vernier ─► q[11:0], lead ─► logic: decode, PI filter
         div64 ─────► (clk_ref2 against div64)                          │ coarse[5:0], fine[7:0]
   ┌──────────────┐                                          ┌──────────▼──────────┐
   │ divider      │◄── tank lp/ln ◄──────────────────────────┤ dco_core            ├── coil (pi model)
   │ CML ÷2, TSPC │   div32, div64                           │ pair, tail, banks   │
   └──────────────┘                                          └──────────┬──────────┘
   ┌──────────────┐ ib_dco, ib_div, ib_buf                   ┌──────────▼──────────┐
   │ bias         ├─────────────────────────────────────────►│ outbuf              ├─► clk_p, clk_n
   └──────────────┘                                          └─────────────────────┘
```

## Results

Every figure below comes from one run of `signoff run signoff/txclk.toml` in CI on a clean clone
(`.ci/run` at commit b68c3fc, verdict SIGNOFF OPEN), on the schematic netlists of the blocks with
the kit's corner models. Nothing here is from an extracted layout or from the behavioural model yet.
Mismatch figures are the worst of 16 fixed-seed samples at tt.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| lowest frequency, all bits 0 (GHz) | 4.515 | 4.556 | 4.443 | at most 4.90 |
| highest frequency, all bits 1 (GHz) | 5.489 | 5.567 | 5.415 | at least 5.10 |
| smallest overlap of adjacent coarse bands (MHz) | 104.9 | 103.8 | 111.0 | at least 0 |
| smallest and largest adjacent-code step, 16 samples (mean steps) | 0.45, 1.82 | – | – | at least 0, at most 4 |
| coarse step, fine LSB (MHz) | 12.80, 0.534 | 13.45, 0.514 | 12.68, 0.568 | (plan: 12 to 20, 0.45 to 0.65) |
| fine range (MHz) | 136 | 131 | 145 | (plan: at least 115) |
| tank common mode, highest node (V) | 0.63, 1.14 | 0.55, 1.05 | 0.73, 1.23 | (plan: 0.55 to 0.65, at most vdd + 0.1) |
| swing, peak differential (V) | 0.82 to 1.01 | 0.79 to 0.97 | 0.81 to 1.01 | (plan: 0.8 to 1.2) |
| fixed tank capacitance (fF, share) | 423, 38 % | 405, 36 % | 442, 39 % | (plan: at most 40 %) |
| varactor instances | 636 | 636 | 636 | |
| TDC step (ps) | 10.93 | 14.65 | 8.07 | at most 20 (plan: 9 to 11, at most 16, at least 7) |
| reversals of the signed code over ±12.8 ns of div64 offset | 0 | 0 | 0 | (review: none) |
| clk_ref2 with en low (MHz) | 78.125 | 78.125 | 78.125 | (review: 78.125) |
| TDC word settled after clk_ref2 rises (ns) | 1.93 | 2.79 | 1.40 | (logic samples at 6.4) |
| div32 periods counting 32 DCO cycles, both closed runs | 20 of 20 | 20 of 20 | no value | exactly 32 each |
| correction over ten reference cycles (ps) | 11.76 | 9.57 | no value | at least 1 |
| lock on transistors (count kept, TDC in range, right sign) | 1 | 1 | no value | 1 |
| TDC zero at its pins (ps), step in the loop's own calibration (ps) | +125.9, 10.57 | +181.0, 13.43 | no value | |
| preset code, frequency in the free runs (GHz) | 35/124, 5.00017 | 31/124, 5.00023 | no value | |

The row for lock on transistors at typical (lock_tran_tt) is met. The rows that hold the count, the
sign and lock at every corner are met at tt and ss_hot but stay open, because at ff_cold the loop bench
finds no operating point for its first deck and gives no value.

The DCO figures come from the dco bench (benches/dco.py), which fits code to frequency by per-bit
superposition of each bit's large-signal capacitance from .ac across the measured swing, anchored by
transients at all bits 0, all bits 1 and at the critical coarse carry. The TDC figures come from the
tdc bench (benches/tdc.py), which sweeps the div64 offset one point per clk_ref2 cycle. The loop
figures come from the loop bench (benches/loop.py): the whole IP on transistors, with the logic of
rtl/ running in Icarus through ngspice's d_cosim. A free-running pass of the same deck picks the
preset code, then two closed runs of ten reference cycles start from one preset state with a phase
error of +4 and −4 TDC steps. The correction is half the change of their difference, which cancels
the drift that both runs share.

![Lock transient on transistors at tt](docs/lock_transient.png)

The plot shows the phase error of the two closed runs at tt and half their difference (schematic).
It comes from a run of the loop bench at tt made by hand before the CI run, on the netlists and bench
of that time, whose preset (fine 106) and correction (12.19 ps) differ a little from the CI run's.
The DCO tuning curve is not plotted yet, because no Python on this machine has matplotlib and CI
installs only NumPy.

## Blocks

| block | file | contents |
|---|---|---|
| dco_core | spice/dco_core.spice | complementary cross-coupled pair, NMOS tail, 6 b coarse and 8 b fine varactor banks (636 unit instances), bit-line inverters |
| coil | spice/coil.spice | floating differential pi model, L = 0.9 nH, Q = 10 or 12 at 5 GHz (not a drawn block) |
| divider | spice/divider.spice | CML ÷2, CML-to-CMOS, five TSPC ÷2 stages, div32 and div64 |
| tdc | spice/tdc.spice | always-on reference buffer and ÷2, tri-state PFD of kit flip-flops, 12-stage vernier with an arbiter per stage |
| bias | spice/bias.spice | self-biased reference with an rppd resistor and a start-up branch |
| outbuf | spice/outbuf.spice | CML buffer, CML-to-CMOS, drivers for 50 fF + 20 fF per output |
| txclk_ctrl | rtl/*.sv | sequencer, counting band search, pipelined PI filter with a first-order sigma-delta on the fine code, dither sequence, trim, lock detection, register block, monitor (below) |
| txclk_loop | rtl/txclk_loop.sv, locked_decode.sv, pi_filter.sv | decode and PI filter started from preset codes, which the loop bench on transistors still runs (listed as one-logic) |

## Open items

The pending list holds every row of the specification that is not met and every part that is not built
yet. In short, the behavioural model with its settling run, the noise budget, the sequencer, band
search, trim, lock detection, register block and monitor, the logic bench and reset test, the flow,
the drawn dco_core with its analog configuration, the four faults and the datasheet are still to come.
The loop bench finds no operating point at ff_cold, so the lock rows that hold at every corner are open
there. At the crossings run by hand (ss at −40 °C and 1.14 V, ff at 125 °C and 1.14 V) the DCO loses
its oscillation at the bottom of its range at ss −40 °C and draws more than its 3 mA tail budget at
ff 125 °C, and the output buffer's duty loops stop its outputs at ss −40 °C. Each design failure met
so far has a short note with its cause and fix in notes/.

The plan's review findings and the second round of cases are in doc/design_review.rst, and the
status of each finding with the run that covers it is in docs/review.md.

## Running it

The main job, the typical-corner loop on transistors with its table of figures:

    make all && signoff sim signoff/txclk.toml loop --corner tt

The tests, as CI runs them (every configuration in signoff/, whole, then the pending list):

    .ci/run

The tools it needs are ngspice 45 with its d_cosim code model and the Icarus shim, Icarus Verilog,
OpenVAF, Yosys, GNU make, Python 3.11 with NumPy (installed by .ci/run into build/venv), the IHP SG13G2
kit under $PDK_ROOT, and `signoff`, the project's sign-off command. The last line of `signoff run` is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in the pending list, signoff/pending, which gives the reason for each row and lists every part of the
specification that is not built yet.

## CI time

`.ci/run` took 50 minutes of wall time on a clean clone with 8 cores, against an aim of 30. The
sign-off runs every bench at every corner at once, 8 jobs at a time, so the loop bench sets the
length:

| bench | runs | wall minutes a run (CI run at b68c3fc) | CPU |
|---|---|---|---|
| dco | 3 corners, 16 samples at tt | 5.0 to 5.9 a corner, 1.8 to 3.1 a sample | one ngspice, two at once at most |
| tdc | 3 corners | 12.3 to 14.0 | two ngspice at once |
| loop | 3 corners | 43.8 at tt, 38.9 at ss_hot (0.6 at ff_cold, where it stops) | two ngspice at once, 70 to 80 CPU minutes a corner |

The loop bench's two closed runs of the whole IP cost about 27 s of CPU per simulated ns at a 4 ps step,
four times the plan's figure, because the TDC's 888 transistors double the cost of the tank and its
loads. Its entry allows 100 minutes.
