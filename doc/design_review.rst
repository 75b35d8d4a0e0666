Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and the
plan, in two rounds. The first round found R1 to R12 and the plan was changed for each. The second
round found S1 to S5 by working cases through the plan on paper, and nothing was simulated for it.
The status of each finding, with the run that covers it, is kept in the project's review table
(docs/review.md).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Trim stepped the fine code by 16 LSB at ff_cold (G = 0.24) and saturated the TDC, so the gains
       were scaled by 2.5 and the bandwidth reached about 4.3 MHz.
     - serious
     - Trim counts updates for the error to travel 8 steps under a step of s LSB, halving s while
       fewer than 12 updates are needed; entry after 8 updates at \|e\| <= 1; loss detection masked.
     - logic bench cases at G = 0.05, 0.13, 0.26, 0.02, 0.5; model bandwidth and peaking at the
       extremes
   * - R2
     - Arming the TDC on the first div32 edge after START took longer than the 84 ps range at
       ff_cold, so the loop sat at START flipping between +6 and -6.
     - serious
     - Tri-state PFD of kit flip-flops with a delay in its reset; the vernier measures between its
       two rising edges; sign from which input led.
     - TDC bench transfer over +-12.8 ns with fine steps near zero (reversals must be 0); settling
       run at ff_cold
   * - R3
     - The slip counter stepped 0.3 ns away from the lock point and made a false stable point with
       the TDC saturated.
     - serious
     - Removed; the PFD keeps the right sign under any frequency offset.
     - logic bench sweep of start phase, start error and gain; model cold start at each corner
   * - R4
     - A coarse carry with the target inside it made the band search repeat forever.
     - serious
     - Fine LSB >= 0.45 MHz and range >= 115 MHz; on a fine rail for 32 updates coarse moves one
       code; a second move the same way raises cal_fail.
     - logic bench carry case; dead-DCO case
   * - R5
     - clk_ref2 came from the gated TDC, so the logic it clocks could never raise the enable.
     - serious
     - Reference buffer and divide-by-2 always on; en gates only the PFD and vernier.
     - TDC bench with en = 0 at every corner
   * - R6
     - Band search took 8.6 to 9.8 us, and cold start about 22 us at ss_hot.
     - serious
     - 32 T_s windows for bits 5 to 3, 128 T_s for bits 2 to 0; budget 15 us.
     - model cold start with the time of each step at every corner
   * - R7
     - A coil centre tap at vdd left the PMOS pair without headroom and forward-biased drains.
     - serious
     - Floating coil; tank common mode set by the pair at 0.55 to 0.65 V.
     - DCO bench prints common mode, highest node, swing and bank ratios at every corner
   * - R8
     - The TDC step window had no margin against the 20 ps limit at ss_hot.
     - moderate
     - Step 9 to 11 ps at tt, at most 16 ps at ss_hot, at least 7 ps at ff_cold.
     - TDC bench at the three corners
   * - R9
     - A bank bit drawn as one instance gets one mismatch draw, so the MSB carry is far from
       monotonic in 16 samples.
     - serious
     - Every varactor unit its own instance, 636 in all.
     - DCO bench, 16 mismatch samples, instance count printed
   * - R10
     - The coarse range needed more capacitance change than the fixed tank capacitance allowed.
     - serious
     - L 0.8 to 1.0 nH, fixed part at most 40 % of the tank, divider and buffer inputs at most
       15 fF a side.
     - DCO bench fixed-capacitance estimate and range rows at the extremes
   * - R11
     - Ten reference cycles on transistors could not tell the loop's correction from free drift of
       the preset code.
     - serious
     - Two runs from one preset state at +4 and -4 TDC steps; the correction is half the change of
       their difference.
     - loop bench (correction_ps, lock_sign)
   * - R12
     - The CI plan had no time margin.
     - moderate
     - Settling run near lock, DCO table by per-bit superposition, faults on short benches, cost
       per step measured first.
     - CI wall time in a clean clone, recorded with each bench's minutes

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - In lock the error is below one TDC step, so e is only +1 or -1 and the detector acts as a
       bang-bang one. With about 1 ps rms at the TDC its gain is several times the linear 1/step the
       loop was designed with, which raises peaking, and the quantisation term of the jitter
       budget doubles.
     - serious
     - The decode takes the middle of each bin, e = +-(q - 1/2), which halves the error at q = 1.
       A known dither of one step ahead of the vernier, subtracted after it, and a bandwidth and
       peaking measurement by small phase modulation of the noisy time-domain model are still to
       come with the model.
     - decode in the logic (loop bench on transistors); bandwidth, peaking and jitter rows of the
       model (not built yet)
   * - S2
     - After band search nothing aligns div64 to the reference, so saturated acquisition builds
       up about 12 ns of lag, overshoots and can take fine to a rail twice, raising cal_fail on a
       good chip.
     - serious
     - Realign the divider to clk_ref2 after band search and after every 16 consecutive saturated
       updates (a restart input on the divider).
     - model cold start with both signs of residual and several start phases (not built yet)
   * - S3
     - A short band-search window that reads exactly 64 can keep a wrong upper bit, which the
       lower bits can't correct; the search ends about 72 MHz from the target.
     - serious
     - When a short window reads exactly 64, repeat the trial with a 128 T_s window before deciding
       the bit.
     - logic bench case with a trial code 72 MHz high (not built yet)
   * - S4
     - A code residue can cancel the smallest trim step, so a ramp never returns and lock never
       comes; where trim ends, averaging N reads the gain low.
     - serious
     - Keep s at 2 or more, take G from the mean of 1/N over up and down ramps, and give each ramp
       a time-out that returns to acquisition.
     - logic bench trim cases with a residue of one LSB (not built yet)
   * - S5
     - A reference lost during band search keeps a half-searched band, so fine reaches its rail
       twice and cal_fail is raised with a good reference.
     - serious
     - If the reference is lost before the first lock, restart from band search when it returns;
       keep band and integrator only after a completed lock.
     - logic bench case with a 200 ns reference dropout during band search (not built yet)
