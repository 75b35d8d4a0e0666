# Loop swap: TDC on transistors (whole IP)

The last swap replaced the gate-level TDC by spice/tdc.spice, so that bias, dco_core with the coil,
divider, output buffer and TDC are all transistors and only the locked-run logic is behavioural
(rtl/txclk_loop.sv through d_cosim). Loop bench at tt, blocks as of 17:03, gains Kp 0.6 and Ki 0.012:

| figure (tt) | value |
|---|---|
| clk_ref2 after the reference source (two kit inverters, TDC input and divide-by-2) | 472 ps |
| TDC zero at its pins, clk_ref2 - div64 | +125.9 ps |
| TDC step (fit over the readings inside the range) | 10.57 ps |
| band and LSB at the preset | coarse 35, fine 0.494 MHz |
| loop gain per update G | 0.120 |
| preset | fine 122, 5.000026 GHz in the free runs |
| aligned div64 edge | 7.74 ns, tank cycle 38 |
| phase at the first sample, runs A and B | +166.0 and +81.4 ps (targets +168.2 and +83.6) |
| div_ratio, 20 periods | 32 every one |
| correction_ps | 12.15 |
| tran_locked | 0: run A's TDC at full scale in samples 4 and 5 |
| CPU | 30.6 min for each closed run, 76 min in all (44 min wall on two cores) |

The count and the sign of the correction hold on transistors. Lock failed on the TDC range because
the free runs, which then had no TDC, predicted a frequency 0.2 % low (see the note on the free-run
time step). The TDC's zero lies 126 ps from its pins (see the note on the TDC zero), and its transfer
is uneven: between +161 and +246 ps it read 5.5, 6.5, 6.5 and 10.5 steps at +161, +190, +208 and +246 ps.

With the TDC in the free runs and the gains set from the measured G (Kp 0.669, Ki 0.0134), blocks as
of 17:45, the loop bench at tt gave:

| figure (tt) | value |
|---|---|
| TDC zero and step | +125.9 ps, 10.57 ps |
| preset | coarse 35, fine 106, 4.999778 GHz in the free runs (fine LSB 0.492 MHz, G = 0.119) |
| phase at the six samples, run A | +156.5, +153.8, +159.7, +168.2, +177.4, +185.7 ps |
| phase at the six samples, run B | +71.8, +69.2, +80.7, +95.5, +110.9, +125.4 ps |
| TDC words, run A / run B | q 4 to 7, lead 1 / q 5 to 1, lead 0 (lead 1 at q 1 in the last) |
| div_ratio, 20 periods | 32 every one |
| correction_ps | 12.19 |
| tran_locked | 1 |
| CPU | 1668 and 1656 s for the closed runs, 79.3 min in all, about 46 min wall on two cores |

Both runs still drift about +11 ps an update from the second update on (the tank keeps settling after
the free runs' window), which the difference of the runs removes.
