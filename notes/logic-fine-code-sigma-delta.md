# Fine code: rounding limit-cycles, so the filter shapes it

The loop filter rounded its output to the integer fine code. The noise budget (note "Noise budget:
rounding to the fine code limit-cycles at half a code") found that this rounding error is neither
white nor uniform. Where the lock frequency lies between two fine codes the code toggles in a
pattern that the 2.5 T_s latency turns into a limit cycle at 1 to 3 MHz. The fine-code quantisation
alone gave about 1.55 ps rms from 10 kHz to 20 MHz, and its cross term with the TDC error another
0.7 to 1.1 ps, against the 2.0 ps limit for all random jitter.

## Fix

Stage 2 of the filter now keeps the rounding residue and adds it to the next value before rounding,
a first-order sigma-delta with error feedback:

- code = round(value + r), r' = value + r − code, with value the clamped integrator less Kp·e;
- r is a 19-bit register (the filter's fractional bits), so it always lies within half an LSB;
- r' is taken from the sum before the 0 and 255 clamps, so at a rail the code saturates and the
  residue stays bounded instead of running away;
- the code error is then the first difference −(1 − z⁻¹)·r, so the DCO integrates it into a phase
  error of at most G·1 LSB·T_s and the mean code equals the filter value.

The modulator is on from reset. CONTROL[6] (sigma_delta_off) turns it off, and the code is then
rounded exactly as before. The bit is copied into the falling-edge domain at the update edge, as the
gains are. While trim holds the filter, the held code is rounded and the residue is cleared, so
trim's ±s steps and its count are unchanged. Load and the band-edge rule, which looks at the
integrator, are unchanged too. No register was added to the code's path, so the code still changes
on the clk_ref2 fall 2.5 T_s after the measuring rise.

We added no pseudo-random term. We checked this in an update-by-update model of the loop with the
product's decode, gains and residue (not committed). It used the DCO diffusion and gate jitter of the
noise budget runs build/runs/noise-15 (tt), noise-7 (ss_hot) and noise-13 (ff_cold), and 13 fractions
of a fine code from 0 to 1/2, including 1/256 to 1/16 where idle tones of a first-order modulator
would fall in the band. The two quantisers gave 0.75 to 0.80 ps at tt, 1.00 to 1.02 ps at ss_hot and
0.57 to 0.72 ps at ff_cold (model, estimate), with no rise at the small fractions. The TDC's dithered
error reaches the modulator through Kp, about 0.18 LSB rms at each update, and already breaks up the
patterns. A shaped extra term uniform in ±0.22 LSB gave 0.79 to 0.81, 1.01 to 1.03 and 0.62 to
0.69 ps, and ±0.44 LSB gave 0.83 to 0.85 ps at tt. Such a term would also cost a second wide adder in
stage 2, because the residue must then exclude it.

## Timing

The first version added the residue as a fourth operand of the sum and of both clamped sums. Abc
then drove 63 loads from one clamp select, and stage 2 took 12.2 ns of its 12.8 ns (slack +0.37 ns
at the slow corner, unbuffered). Netting the residue against Kp·e first, as in
integral − Ki·e − (Kp·e − r), brought stage 2 back to 10.1 ns.

Yosys read_slang and synth on sg13g2_stdcell_slow_1p08V_125C, OpenSTA with a 5 % derate and ideal
clocks (clk_ref2 12.8 ns with both edges used, div32 5.5 ns, div64 11 ns), with the modulator in:

| path | slow 1.08 V 125 °C | fast 1.32 V −40 °C |
|---|---|---|
| worst setup | +1.49 ns (div64 monitor) | +3.33 ns (TDC inputs) |
| clk_ref2, stage 1 (q to Kp·e, 11.1 ns) | +1.54 ns | |
| stage 2 into the integrator (10.1 ns) | +2.52 ns | +8.41 ns |
| stage 2 into fine and residue (9.9 ns) | +2.62 ns | +8.45 ns |
| worst hold | +0.28 ns | +0.12 ns |
| reset recovery after repair_design | +1.73 ns | +5.02 ns |

The same synthesis of the previous commit gave +1.40 ns worst at slow (stage 1) and stage 2 in
8.6 ns. After OpenROAD repair_design buffering the worst setup slack is again +1.49 ns at slow and
+3.33 ns at fast. The design has 889 flops (867 before) and 103,100 µm² of cells before placement.

## Runs

- Logic bench, `signoff sim signoff/txclk.toml logic --out build/runs/logic2-2`, 2026-12-21 01:32:
  228 cases, 0 failures, reset test 0 unknown bits. The cases sd_tt_0p30, sd_ss_hot_0p50,
  sd_ff_cold_0p80 and sd_tt_0p03 reproduce the fractional lock code within 0.004 LSB over 256
  updates, with the running sum of code less filter value within 0.51 to 0.89 LSB. With the
  modulator off (sd_off_tt_0p50) that sum reached 3.0 LSB. A copy with the residue not fed back, or
  fed back with the wrong sign, failed all three cases it ran.
- The same bench with `+sd_off` (every case with the modulator off, vvp by hand): 228 cases,
  0 failures. Every earlier case gives the figures of the run before the change except
  t5_reference_loss, which relocks 3.70 µs after the return against 3.57 µs, because the bench's
  extra CONTROL write delays its tracking start by five T_s.
- Trim's measured G at the three parameter sets (cold starts): 0.1297 for 0.1251 (tt), 0.0903 for
  0.0898 (ss_hot), 0.1869 for 0.1802 (ff_cold).
- The planted fault logic_dither_sign still applied to a clean copy with the modulator in and was caught
  (6 failures in 5 cases).
