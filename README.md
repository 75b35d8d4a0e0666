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

Every figure below is from the schematic netlists of the blocks with the kit's corner models. Nothing
here is from an extracted layout or from the behavioural model yet. The DCO figures come from
`signoff sim signoff/txclk.toml dco --samples 0` at commit 4e8d380, one run a corner, and the
mismatch figures from `--samples 2` at tt (the CI run takes 16 fixed-seed samples). The TDC figures
come from `signoff sim signoff/txclk.toml tdc --samples 0` on the tree of the commit that adds the
hand-written arbiters, hold and dither, one run a corner. The loop figures come from `signoff sim
signoff/txclk.toml loop --samples 0` on the same tree, one run a corner, with txclk_ctrl in the loop and
its restart, hold and dither wired to the blocks.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| lowest frequency, all bits 0, worse Q (GHz) | 4.367 | 4.403 | 4.270 | at most 4.90 |
| highest frequency, all bits 1, worse Q (GHz) | 5.478 | 5.548 | 5.401 | at least 5.10 |
| smallest overlap of adjacent coarse bands (MHz) | 126.5 | 124.8 | 136.2 | at least 0 |
| smallest and largest adjacent-code step, 2 samples (mean steps) | 0.73, 1.38 | – | – | at least 0, at most 4 |
| start-up gain, lowest of both ends of the bank at Q = 10 and 12 | 2.47 | 2.06 | 2.72 | at least 2 |
| dco_core supply current in oscillation, largest (mA) | 2.70 | 2.44 | 2.98 | at most 3 |
| largest frequency drift 8 ns after start-up (ppm) | 15.2 | 18.4 | 19.6 | at most 50 |
| supply pushing at the code nearest 5 GHz (MHz/V) | +33.0 | +25.7 | +76.9 | (plan: at most 20) |
| coarse step, fine LSB (MHz) | 15.20, 0.614 | 15.54, 0.602 | 15.43, 0.663 | (plan: 12 to 20, 0.45 to 0.65) |
| fine range (MHz) | 157 | 154 | 169 | (plan: at least 115) |
| tank common mode (V) | 0.54 to 0.56 | 0.46 to 0.48 | 0.60 to 0.62 | (plan: 0.55 to 0.65) |
| highest tank node (V) | 1.04 | 0.91 | 1.10 | (plan: at most vdd + 0.1) |
| swing, peak differential (V) | 0.66 to 0.90 | 0.55 to 0.77 | 0.71 to 0.96 | (plan: 0.8 to 1.2) |
| largest gate-to-channel voltage of the pair and of a varactor, highest bit line (V) | 1.08, 1.09, 1.25 | 1.06, 1.04, 1.18 | 1.06, 1.13, 1.31 | (1.2 V devices: at most vdd + 0.2) |
| fixed tank capacitance (fF, share) | 417, 37 % | 405, 36 % | 431, 38 % | (plan: at most 40 %) |
| varactor instances | 636 | 636 | 636 | |
| TDC step (ps) | 11.08 | 15.53 | 8.13 | at most 20 (plan: 9 to 11, at most 16, at least 7) |
| reversals of the signed code over ±12.8 ns of div64 offset | 0 | 0 | 0 | (review: none) |
| clk_ref2 with en low (MHz) | 78.125 | 78.125 | 78.125 | (review: 78.125) |
| TDC word settled after clk_ref2 rises (ns) | 1.44 | 1.99 | 1.01 | (logic samples at 6.4) |
| narrowest and widest bin within 60 ps of the zero (ps) | 5.26, 12.39 | 9.06, 18.84 | 5.01, 9.82 | |
| dither levels 1, 2, 3 (TDC steps) | 0.28, 0.47, 0.79 | 0.29, 0.49, 0.72 | 0.29, 0.53, 0.79 | (plan: 0.25, 0.5, 0.75) |
| restart under hold: code change, PFD edges while held | 0, 0 | 0, 0 | 0, 0 | |
| div32 periods counting 32 DCO cycles, both closed runs | 20 of 20 | 20 of 20 | 20 of 20 | exactly 32 each |
| correction over ten reference cycles (ps) | 9.59 | 11.60 | 11.70 | at least 1 |
| lock on transistors (count kept, TDC in range, right sign) | 1 | 1 | 1 | 1 |
| common drift of the two closed runs (ppm) | 59.2 | 45.4 | 123.7 | at most 100 (project row) |
| first TDC word of the runs started high and low | q 5, q 5 | q 5, q 4 | q 7, q 5 | (review: q 5) |
| TDC zero at its pins (ps), step in the loop's own calibration (ps) | +168.6, 10.59 | +238.7, 14.48 | +125.1, 10.22 | |
| preset code, frequency in the free runs (GHz) | 41/150, 4.99998 | 37/189, 4.99988 | 47/114, 4.99992 | |
| fine code in the run started high, one value an update | 150, 150, 150, 147, 148, 147 | 189, 189, 189, 185, 186, 185 | 114, 114, 114, 111, 110, 111 | |

At the two crossings of the specification's range, which CI does not run, the same DCO bench
(`--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.14`, commit 4e8d380)
gives:

| figure | ss, −40 °C, 1.14 V | ff, 125 °C, 1.14 V |
|---|---|---|
| range, worse Q (GHz), smallest overlap (MHz) | 4.579 to 5.541, 104.1 | 4.229 to 5.418, 139.7 |
| start-up gain, lowest | 2.78 | 2.05 |
| dco_core supply current in oscillation (mA) | 2.39 | 2.89 |
| drift 8 ns after start-up (ppm) | 25.5 | 16.0 |
| pushing at the code nearest 5 GHz (MHz/V) | +106.2 | −10.6 |
| tank common mode, swing (V) | 0.51 to 0.54, 0.68 to 0.91 | 0.47 to 0.49, 0.53 to 0.73 |

Every DCO transient starts from rest with a 10 mV kick across the tank and reaches 90 % of its final
swing 1.3 to 3.8 ns later. Start-up counts from that moment, and the drift is the largest departure
of any 1 ns window from 8 ns after it against the run's settled reading. Counted from the kick itself
the drift is 78, 139 and 154 ppm at tt, ss_hot and ff_cold, the ring of the common-mode loop after
the build-up. The bench runs both ends of the bank at coil Q = 10 and Q = 12 and prints the worse.

The rows for lock on transistors (lock_count, lock_sign, lock_tran and lock_tran_tt) are met at the
three corners. The project's drift row is met at tt and ss_hot and missed at ff_cold, where both
closed runs already run 82 ppm slow at the preset code before the loop changes it and the first
words read 7 and 5 rather than 5 and 5 (listed, note on the closed runs' drift).

The DCO figures come from the dco bench (benches/dco.py), which fits code to frequency by per-bit
superposition of each bit's large-signal capacitance from .ac across the measured swing, anchored by
transients at all bits 0, all bits 1 and at the critical coarse carry. The TDC figures come from the
tdc bench (benches/tdc.py), which sweeps the div64 offset one point per clk_ref2 cycle. The loop
figures come from the loop bench (benches/loop.py): the whole IP on transistors, with the logic of
rtl/ running in Icarus through ngspice's d_cosim. A free-running pass of the same deck picks the
preset code, then two closed runs start from one preset state with a phase error of +4.5 and −4.5 TDC
steps from the zero that a deck of the TDC alone fits at dither level 0. The aligned edge comes near
20 ns, after a restart of the divider at 1.35 ns and once the tank has settled (the free runs drift by
at most 19 ppm there), and each run lasts ten reference cycles from it with the dither on. The correction is half the change of their difference, which cancels
the drift that both runs share.

![Lock transient on transistors at tt](doc/lock_transient.png)

The plot shows the phase error of the two closed runs at tt and half their difference (schematic),
from the loop bench's run at tt whose figures stand in the table above. The pipelined filter
changes the code 2.5 updates after the first reading, so three of the five updates act inside the
window.

![DCO tuning bands](doc/dco_tuning.png)

The tuning plot draws every coarse band's fine range from the table that the dco bench writes in its
run folder (dco_table.csv, from the fitted code-to-frequency table at fine 0 and 255), at tt, ss_hot
and ff_cold from the runs at commit 4e8d380 above (schematic, coil Q = 10). It is made by
doc/dco_tuning.py outside CI.

## Blocks

| block | file | contents |
|---|---|---|
| dco_core | spice/dco_core.spice | complementary cross-coupled pair with AC-coupled NMOS gates biased by a follower, NMOS tail of 28.25 units of ib, common-mode limit (PMOS header and error amplifier), 6 b coarse and 8 b fine varactor banks (636 unit instances), bit-line inverters |
| coil | spice/coil.spice | floating differential pi model, L = 0.9 nH, Q = 10 or 12 at 5 GHz, substrate branches through the oxide to a vss pin (not a drawn block) |
| divider | spice/divider.spice | CML ÷2 with a symmetric master latch, CML-to-CMOS, five TSPC ÷2 stages, div32 and div64, restart one-shot that clears the TSPC stages and releases them a fixed count of CML cycles later |
| tdc | spice/tdc.spice | always-on reference buffer and ÷2, tri-state PFD of kit flip-flops held cleared by `hold` until the clk_ref2 fall, dither stage of two switched MOS capacitors on div64's path, 12-stage vernier read by eleven precharged NAND arbiters and a sign cell (473 transistors) |
| bias | spice/bias.spice | beta multiplier and threshold reference, each with its start-up branch; ib_dco takes from both and stays within 101 to 113 µA over the five corners |
| outbuf | spice/outbuf.spice | two CML stages with tails set by a replica of the first, AC-coupled self-biased inverters with duty loops, drivers for 50 fF + 20 fF per output |
| txclk_ctrl | rtl/*.sv | sequencer, counting band search, pipelined PI filter with a first-order sigma-delta on the fine code, dither sequence, trim, lock detection, register block, monitor (below) |

## Control logic

txclk_ctrl runs on clk_ref2 (78.125 MHz, T_s = 12.8 ns), which the TDC makes from the reference at
all times, so the logic runs from reset. After reset the sequencer enables the bias, then the DCO,
divider, TDC and buffer, restarts the divider aligned to clk_ref2 and runs the band search: a
counting SAR over the six coarse bits on div32, with 32 T_s windows for bits 5 to 3 and 128 T_s for
bits 2 to 0. A short window that reads exactly 64 is repeated with 128 T_s before its bit is
decided. The divider is restarted again, and the PI filter acquires with Kp ×2 and Ki ×4 on
full-scale readings. After 16 consecutive full-scale readings the divider is realigned. Once the
error has stayed within one TDC step for 8 updates the filter is held and trim steps the fine code
by ±s LSB, counting the updates N for the error to travel from −4 to +4 steps and back. Each ramp is
judged together with the one before it, never alone. The first pair at a step measures the held
code's residue r from its two counts, r = s(1/N_up − 1/N_down)/(1/N_up + 1/N_down), takes it out of
the held code (up to 7 LSB) and starts the count again, so the ramps that are counted run at equal
speeds. s starts at 8 and halves while a pair reads a mean N below 12, never below 2. The loop gain G
is taken from the mean of 1/N over two up and two down ramps at the last step, and the tracking gains
are scaled by G0/G. A ramp that takes 64 updates ends the trim and returns to acquisition, and a
second time-out keeps the default gains. Lock is flagged after 64 updates within two steps.

The decode registers the TDC word on the clk_ref2 fall and takes the bin midpoint, e = ±(q − ½),
less the known dither level. The filter is pipelined in two stages on the falling edge, and the
codes change on the fall 2.5 T_s after the measuring rise, away from the vernier's window. The fine
code carries a first-order sigma-delta on the filter's fraction (notes on the fine-code sigma-delta).
div_restart is one T_s wide and the reading taken under it is discarded.

The logic leaves the loop on these events:

- full-scale readings in 4 of 16 updates drop lock and return to acquisition with the band and
  integrator kept;
- fine within 8 LSB of a rail for 32 updates moves the coarse band one code toward that rail, and a
  second move the same way raises cal_fail;
- no div32 edges, counts that do not follow the code, or no band in range raise cal_fail, with lock
  low and the enables held;
- a lost reference (mon_ref_lost) drops lock. On its return the loop re-acquires with the band and
  integrator kept if a lock had been completed, and restarts the band search otherwise. The monitor
  clears mon_ref_lost only after the clk_ref2 domain has dropped lock, so lock never pulses while
  the phase is unknown.

The monitor runs on div64. It takes a Gray count of clk_ref2 over 4,096 div64 cycles (4,096 in lock,
±4 counts for ±0.1 %), publishes mon_count and mon_freq_ok, raises mon_ref_lost when the
synchronised count stalls for 8 div64 cycles, and reads the lock flag through a synchroniser.

### Ports

| port | direction | domain | meaning |
|---|---|---|---|
| clk_ref2 | in | | 78.125 MHz from the TDC, the logic's clock (exported as clk_cfg) |
| div32, div64 | in | | from the divider: band-search count and stopped-DCO watch (div32), monitor clock (div64) |
| rst_n | in | async | reset, active low |
| q[11:0], lead | in | clk_ref2 | TDC thermometer code and sign, registered on the clk_ref2 fall |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | clk_ref2 | register writes, taken on the clk_ref2 rise |
| reg_rdata[15:0] | out | | register read, follows reg_addr |
| coarse[5:0], fine[7:0] | out | clk_ref2 | bank codes, registered, changed on the clk_ref2 fall |
| en_bias, en_dco, en_div, en_tdc, en_buf | out | clk_ref2 | block enables |
| div_restart | out | clk_ref2 | divider restart and TDC hold, one T_s |
| dither[1:0] | out | clk_ref2 | TDC dither level |
| lock, cal_fail | out | clk_ref2 | status; lock is also low while mon_ref_lost is high |
| mon_count[12:0], mon_ref_lost, mon_freq_ok | out | div64 | monitor |

### Registers

Writes are taken on the rising clk_ref2 edge with reg_we high, and the loop takes the new value at
the next clk_ref2 fall. Bits that a register does not define are ignored on write. A write to a
read-only or unused address changes nothing and sets write_error, which stays set until a 1 is
written to it. A gain written outside its range is clamped to the nearest end, and the clamp does
not set write_error.

| address | register | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | [0] manual | 0 | rw | codes from the presets, loop open; clearing it restarts from the band search |
| | | [1] skip_band | 0 | rw | start from COARSE_PRESET instead of the band search |
| | | [2] skip_trim | 0 | rw | no trim, KP_DEFAULT and KI_DEFAULT in use |
| | | [3] dither_off | 0 | rw | dither held at 0 and not subtracted in the decode |
| | | [4] track_direct | 0 | rw | from reset, tracking at once from the presets |
| | | [5] recalibrate | 0 | w, reads 0 | write 1 to restart from the band search and clear cal_fail |
| | | [6] sigma_delta_off | 0 | rw | fine code rounded instead of the first-order sigma-delta |
| | | [7] write_error | 0 | w1c | set by a write to a read-only or unused address |
| 0x1 | COARSE_PRESET | [5:0] | 32 | rw | coarse code for manual, skip_band and track_direct |
| 0x2 | FINE_PRESET | [7:0] | 128 | rw | fine code and integrator start |
| 0x3 | KP_DEFAULT | [15:0] | 2521 | rw, clamped to 2048 to 4096 | tracking Kp0 at G0 = 0.13, ×4096 (0.6155) |
| 0x4 | KI_DEFAULT | [15:0] | 655 | rw, clamped to 328 to 1311 | tracking Ki0 at G0 = 0.13, ×65536 (0.00999) |
| 0x5 | KP_IN_USE | [15:0] | 2521 | ro | Kp in use (Kp0·G0/G after trim, else KP_DEFAULT) |
| 0x6 | KI_IN_USE | [15:0] | 655 | ro | Ki in use |
| 0x7 | GAIN | [15:0] | 0 | ro | measured loop gain G, ×32768 |
| 0x8 | STATUS | [3:0] | 0 | ro | sequencer state (table below) |
| | | [4] | 0 | ro | lock (clk_ref2 domain) |
| | | [5] | 0 | ro | cal_fail |
| | | [6] | 0 | ro | trim_fail |
| | | [7] | 0 | ro | trimmed gains in use |
| | | [8] | 0 | ro | reference lost (mon_ref_lost, synchronised) |
| | | [9] | 0 | ro | DCO stopped (div32 still for 8 updates) |
| | | [11:10] | 0 | ro | cal_fail cause: 1 no div32 edges, 2 counts do not follow the code, 3 no band in range or a second band-edge move |
| | | [12], [13] | 0 | ro | band moved up, band moved down |
| 0x9 | CODE | [5:0], [15:8] | 32, 128 | ro | coarse and fine codes |
| 0xA | READING | [7:0] | 0 | ro | last reading, 8e, signed |
| | | [11:8] | 8 | ro | trim step s |
| | | [15:12] | 0 | ro | short windows repeated in the last band search |
| 0xB to 0xF | unused | | 0 | reads 0 | a write sets write_error |

| state | name | what happens |
|---|---|---|
| 0 | BIAS | en_bias high for 32 T_s |
| 1 | START | DCO, divider, TDC and buffer enabled for 32 T_s; cal_fail if div32 is still |
| 2 | RESTART | div_restart high for one T_s, filter held |
| 3 | BAND | band search on div32 counts |
| 4 | ACQUIRE | PI filter with the gear on full-scale readings, realignment after 16 full-scale updates |
| 5 | TRIM | filter held, fine stepped by ±s, G from the mean of 1/N over up and down ramps |
| 6 | TRACK | tracking gains scaled from G, lock detection |
| 7 | REF_LOST | reference lost, waits for mon_ref_lost to clear |
| 8 | MANUAL | codes from the presets, loop open |
| 9 | FAIL | cal_fail high, lock low, enables held |

The tracking gains are set for G0 = 0.13 with the filter's 2.5 T_s latency (G0·Kp = 0.08, ζ = 1).
After trim the logic scales Kp and Ki by G0/G, and a measured G outside [0.03, 0.4] keeps the
defaults and sets trim_fail. KP_DEFAULT is clamped to Kp0 = 0.5 to 1.0 and KI_DEFAULT to 0.005 to
0.02: above Kp0 = 1.0 the untrimmed loop has under 6 dB of gain margin at G = 0.26, below 0.5 the
trimmed loop has under 45° of phase margin with the largest Ki, and below Ki0 = 0.005 acquisition
from 40 MHz takes longer than the cold-start budget allows.

### Logic bench

The logic figures come from the logic bench (benches/logic.sh) in the clean-clone CI run at commit
2712f70. It runs the self-checking Icarus bench (benches/logic_bench.sv), which closes the loops around an event model of
the DCO, divider and TDC written with the loop's equations (benches/logic_model.sv), the reset test
(benches/logic_reset.sv), and a Yosys synthesis of txclk_ctrl timed by OpenSTA. The model takes one
parameter set a corner (tests/cases/logic_tt.svh and the others). The tt set is typed in from the
schematic figures in the results table above (fine LSB 0.614 MHz, TDC step 11.08 ps, G = 0.142), and
the ss_hot and ff_cold sets from the dco and tdc benches of the CI run at b68c3fc. Every case has its
own fixed seed. These are RTL figures on the event model, not the behavioural ngspice model and not a
routed netlist.

| row | figure | value | limit |
|---|---|---|---|
| logic_bench | logic.failures | 0 | at most 0 |
| logic_cases | logic.cases | 255 | at least 6 |
| logic_calfail | logic.calfail_flagged | 1 | at least 1 |
| logic_reset | logic.reset_unknowns | 0 | at most 0 |
| monitor_accuracy | logic.monitor_error_pct | 0.0079 % | at most 0.1 % |
| monitor_ref_loss | logic.ref_loss_cycles | 10 div64 cycles | at most 16 |
| logic_setup (project row) | logic.setup_slack_ns | +1.648 ns | at least 0 |

The setup slack is that of the synthesised netlist on the kit's slow Liberty (1.08 V, 125 °C) with a
5 % late derate and ideal clocks, clk_ref2 at 12.8 ns, div32 at 5.5 ns and div64 at 11 ns (the
divider's fastest input of 5.8 GHz), the TDC word settled 3 ns after the clk_ref2 rise and 3 ns of
register bus on each side. The routed figure at the slow and fast corners comes with the flow.

| cases | what they check |
|---|---|
| cold_* (6) | cold start from reset at the tt, ss_hot and ff_cold parameter sets (lock at 12.37, 15.62 and 14.85 µs, trim 1.54, 2.19 and 2.27 µs) and with the divider's restart latency from 0 to 1.4 ns |
| trim_g0* (8), s4_* (2), trim_fail_* (2) | trim with no ramp time-out, no full-scale reading and G within 15 %: half an LSB of residue added to the held code at G = 0.05, 0.13 and 0.26, one LSB at 0.26 and 0.13, 1.2 and 1.4 LSB at G = 0.14 and 1.5 LSB at G = 0.21; trim_fail and the default gains at G = 0.02 and 0.5. G reads within −0.4 to +8.8 % |
| trim_bound_* (10) | the held code at +0.25/G and −0.25/G LSB from the lock code, the most that the trim's entry admits, at G = 0.05, 0.09, 0.14, 0.21 and 0.26: no time-out, G within −2.2 to +5.1 % |
| r3_* (192) | 16 start phases × ±10, ±25 and ±40 MHz × G = 0.05 and 0.26: every case locks |
| r4_* (5), dco_stop_in_lock | a carry with the target inside it, band-edge moves up and down, a second move and a dead DCO raising cal_fail, a DCO stopped in lock |
| loss_step_* (2) | a ±20 MHz step in lock: lock drops, band and integrator kept, lock again |
| s2_* (8), s3_exact_64, s5_dropout_band | realignment at ±40 MHz of residual with the first div64 rise 400 ps early to 1 ns late, the repeated 128 T_s window, a reference lost during the band search |
| t1_* (4), t2_* (2), t5_reference_loss | dither subtraction and its off bit, a restart with the DCO 3 MHz fast and the first div64 edge 30 ps early, a reference lost during a restart, a 10 µs reference loss with lock checked at every div64 edge after the return |
| monitor_* (4) | frequency offsets of ±0.05 % and ±0.3 % |
| sd_* (5) | the fine-code sigma-delta at fractional lock codes, and with it off |
| registers_in_run | writes during a run, writes to read-only and unused addresses, gains written out of range at both ends, manual mode and recalibration |

Every case also checks the rules that hold throughout: div_restart lasts one T_s, no reading taken
under it reaches the filter, each band-search window has its length, the codes, enables, restart and
dither change only on the clk_ref2 fall, and mon_ref_lost clears only after the clk_ref2 domain has
dropped lock.

The logic's planted fault (tests/faults/logic_dither_sign.patch) takes the dither level off the
reading where the decode must add it back, since a level delays div64 and shortens a lead. signoff
applies it to a copy and reruns the logic bench, which must then fail. In the CI run at commit
2712f70 the patched copy failed 9 checks in 6 cases (trim_g026, trim_g014_residue_minus1p2,
trim_bound_g05_above, t1_dither_plus, t1_dither_minus, t1_dither_near).

## Open items

The pending list holds every row of the specification that is not met and every part that is not built
yet. In short, the behavioural model with its settling run, the noise budget, the flow, the drawn
dco_core with its analog configuration, two of the four faults and the datasheet are still to come.
The loop bench meets its lock rows at the three corners, and its drift row is missed at ff_cold
(listed as loop_drift). The DCO meets its start-up gain, current and drift rows at the
three corners and at both crossings, but its swing at the low end of the bank is under the plan's
0.8 V, its common mode sits below the plan's 0.55 to 0.65 V except at ff_cold, and its supply
pushing is above the plan's 20 MHz/V except at ff 125 °C (listed as dco-swing, dco-common-mode and
dco-pushing). The output buffer and the divider work at 0.5 V peak differential at the five
corners on the bias block's current, but the divider's margin at ff 125 °C and 4.2 GHz is about 5 %
of the DCO's swing there (listed as divider-swing-margin). Each design failure met so far has a
short note with its cause and fix in notes/.

The plan's review findings, each with its covering test and status, are in doc/design_review.rst.

## Running it

The main job, the typical-corner loop on transistors with its table of figures:

    make all && signoff sim signoff/txclk.toml loop --corner tt

The logic bench (about 1.5 minutes on one core):

    make logic

The block decks at the two crossings of the specification's range (ss at −40 °C and 1.14 V, ff at
125 °C and 1.14 V), outside CI: the output buffer at 0.8, 0.6 and 0.5 V peak differential and the
divider at 4.2 to 5.8 GHz down to 0.5 V, each on the bias block's current and at 0.5 V also at the
tank's common mode of the corner. A deck takes 1 to 8 minutes on one core.

    make crossings

The tests, as CI runs them (every configuration in signoff/, whole, then the pending list):

    .ci/run

The tools it needs are ngspice 45 with its d_cosim code model and the Icarus shim, Icarus Verilog,
OpenVAF, Yosys with read_slang and OpenSTA, GNU make, Python 3.11 with NumPy and Matplotlib (installed by .ci/run into build/venv), the IHP SG13G2
kit under $PDK_ROOT, and `signoff`, the project's sign-off command. The last line of `signoff run` is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in the pending list, signoff/pending, which gives the reason for each row and lists every part of the
specification that is not built yet.

## CI time

`.ci/run` took 16 minutes of wall time (17 with the clone) on a clean clone with 8 cores at commit
d45ffb4, on a machine with nothing else running, against an aim of 30 (15 minutes at 2712f70). CI's
own count at the last landing (commit 92ed10e) was 34 minutes, so the aim stays listed until a
landing's count meets it (ci-time). The sign-off runs every bench at every corner at once, 8 jobs at a
time, so the loop bench sets the length. The figures below are from the run at d45ffb4, wall minutes
from each run's folder and CPU minutes from each bench's own log, against the architecture's CI budget
a corner:

| bench | runs | wall minutes a run | CPU minutes a run | budget (CPU) |
|---|---|---|---|---|
| logic | one, no corner | 1.0 | not logged | 3 |
| dco | 3 corners, 16 samples at tt | 2.8 to 3.2 a corner, 0.6 to 0.9 a sample | 3.8 to 4.2 a corner, 0.42 to 0.59 a sample | 8, 2 a sample |
| tdc | 3 corners, 16 samples at tt | 3.5 to 4.7 a corner, 0.2 to 0.4 a sample | 5.2, 4.3 and 5.9 at tt, ss_hot and ff_cold, 0.16 to 0.22 a sample | 5 |
| loop | 3 corners | 10.8 at tt, 10.4 at ss_hot, 11.3 at ff_cold | 18.1, 17.1 and 19.1 in ngspice | 95 |

The tdc bench is over its budget at tt and ff_cold (4.7 and 5.3 CPU minutes at 2712f70, so the
margin is within the spread between runs): its fine sweep at a fifth of a step within 60 ps of the
zero is 52 and 69 of its 91 and 103 cycles there, and most of a cycle's steps go to the parts that
switch every cycle (listed as tdc-bench-cost). The loop bench builds its decks on a netlist with dco_core's parallel
identical transistors merged, as the DCO bench does, which with the new TDC makes its deck 0.53 of the
first cut's cost a simulated ns; like for like the new TDC and divider bring the deck to 0.82 of the
first cut's, over the 0.7 aim (listed as loop-deck-cost). The closed runs now last about 88 ns each,
20 ns of it for the tank to settle before the aligned edge.
