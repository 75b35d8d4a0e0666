Design review
=============

The plan was reviewed three times, each time from the requirements and the plan alone (and, for the
third round, the first loop's netlists, benches and logic). Every finding below names a
failing case, and the plan was changed for each before the design went on. No requirement was eased.

- The first round (R1 to R12) read the plan before any circuit existed.
- The second round (S1 to S5) worked cases through the revised plan on paper. Nothing was simulated
  for it.
- The third round read the first loop on transistors (B1 to B5) and then the plan as revised after
  it (T1 to T5), with a synthesis and timing run, DCO transients at tt and at ss −40 °C, and two rough
  scripts (a cycle-by-cycle loop with the integer fine code, an edge-by-edge PFD check).
- The fourth round (U1 to U5) read the verification plan and the CI budget again after the work on
  the logic, model and corners ran past CI's time three times, by reading and hand calculation.

The status column says what the project's own benches show today, with the run that shows it.
"Open" means that the covering test does not exist yet or misses, and each open item stands in
signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 19 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - Trim stepped the fine code by 16 LSB at ff_cold (G = 0.24) and saturated the TDC, so the gains
       were scaled by 2.5 and the bandwidth reached about 4.3 MHz.
     - serious
     - Trim counts updates for the error to travel 8 steps under a step of s LSB, halving s while
       fewer than 12 updates are needed; entry after 8 updates at \|e\| <= 1; loss detection masked.
     - logic bench cases at G = 0.05, 0.13, 0.26, 0.02, 0.5; model bandwidth and peaking at the
       extremes
     - Met in the logic bench (RTL on the event model, commit 2712f70): trimmed G reads 0.0532,
       0.1330 and 0.2736 for 0.05, 0.13 and 0.26 with no full-scale reading and no loss event during
       trim, and trim_fail is raised at 0.02 and 0.5. The model's bandwidth and peaking are not
       built yet (listed).
   * - R2
     - Arming the TDC on the first div32 edge after START took longer than the 84 ps range at
       ff_cold, so the loop sat at START flipping between +6 and −6.
     - serious
     - Tri-state PFD of kit flip-flops with a delay in its reset; the vernier measures between its
       two rising edges; sign from which input led.
     - TDC bench transfer over ±12.8 ns with fine steps near zero (reversals must be 0); settling
       run at ff_cold
     - Met on the schematic with the hand-written arbiters: the TDC bench reads no reversal of the
       signed code over ±11 ns of div64 offset, with points at a fifth of a step within 60 ps of the
       zero, at tt, ss_hot and ff_cold (tdc bench (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic)). The settling run at ff_cold is not built
       yet (listed).
   * - R3
     - The slip counter stepped 0.3 ns away from the lock point and made a false stable point with
       the TDC saturated.
     - serious
     - Removed; the PFD keeps the right sign under any frequency offset.
     - logic bench sweep of start phase, start error and gain; model cold start at each corner
     - Met in the logic bench (RTL on the event model, commit ecfd840): 192 cases over 16 start
       phases, ±10, ±25 and ±40 MHz and G = 0.05 and 0.26 all lock. The model's cold start is not
       built yet (listed).
   * - R4
     - A coarse carry with the target inside it made the band search repeat forever.
     - serious
     - Fine LSB >= 0.45 MHz and range >= 115 MHz; on a fine rail for 32 updates coarse moves one
       code; a second move the same way raises cal_fail.
     - logic bench carry case and dead-DCO case
     - Met in the logic bench (RTL on the event model, commit ecfd840): the carry case locks, a
       band-edge move up and down each lock, a second move the same way and a dead DCO raise
       cal_fail with lock never high (logic.calfail_flagged 1). Fine LSB 0.60 to 0.66 MHz and fine
       range 154 to 169 MHz on the schematic (dco bench, `signoff sim` at commit 4e8d380).
   * - R5
     - clk_ref2 came from the gated TDC, so the logic it clocks could never raise the enable.
     - serious
     - Reference buffer and divide-by-2 always on; en gates only the PFD and vernier.
     - TDC bench with en = 0 at every corner (tdc.clk_ref2_en0_mhz)
     - Met on the schematic: clk_ref2 runs at 78.125 MHz with en low at every corner (tdc bench, CI
       run at b68c3fc).
   * - R6
     - Band search took 8.6 to 9.8 µs, and cold start about 22 µs at ss_hot.
     - serious
     - 32 T_s windows for bits 5 to 3, 128 T_s for bits 2 to 0; budget 15 µs.
     - model cold start with the time of each step at every corner
     - Met in the logic bench (RTL on the event model, commit ecfd840): the windows are 32 and 128
       T_s, the band search takes 6.45 µs and 1.69 µs more for each repeat, and the cold starts at
       the three parameter sets lock in 13.92, 15.33 and 14.69 µs (tt, ss_hot, ff_cold). ss_hot is
       0.33 µs over the plan's 15 µs total, and the trim at ff_cold takes 2.10 µs against its 2.0 µs
       budget (notes on the trim duration). The model's cold start is not built yet (listed).
   * - R7
     - A coil centre tap at vdd left the PMOS pair without headroom and forward-biased drains.
     - serious
     - Floating coil; tank common mode set by the pair at 0.55 to 0.65 V.
     - DCO bench prints common mode, highest node, swing and bank ratios at every corner
     - In part. The coil floats, its substrate branches carry no DC, and the highest node is 1.04,
       0.91 and 1.10 V (tt, ss_hot, ff_cold). A common-mode limit above the pair holds the tank at
       0.60 to 0.62 V at ff_cold, inside the window, but the pair's Vsg leaves it at 0.54 to 0.56 V
       at tt and 0.46 to 0.48 V at ss_hot. The swing at all bits 0 is 0.55 to 0.71 V, under the
       plan's 0.8 V (dco bench, `signoff sim` at commit 4e8d380, schematic). Listed as dco-common-mode and dco-swing.
   * - R8
     - The TDC step window had no margin against the 20 ps limit at ss_hot.
     - moderate
     - Step 9 to 11 ps at tt, at most 16 ps at ss_hot, at least 7 ps at ff_cold.
     - TDC bench at the three corners (row tdc_step)
     - Met on the schematic: step 11.08, 15.53 and 8.13 ps at tt, ss_hot and ff_cold (tdc bench (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic)).
   * - R9
     - A bank bit drawn as one instance gets one mismatch draw, so the MSB carry is far from
       monotonic in 16 samples.
     - serious
     - Every varactor unit its own instance, 636 in all.
     - DCO bench, 16 mismatch samples, instance count printed
     - Met on the schematic: 636 instances; adjacent-code steps 0.45 to 1.82 mean steps over 16
       samples at tt (dco bench, CI run at b68c3fc), and 0.73 to 1.38 over the first 2 samples on
       the redesigned core (`signoff sim --samples 2` at commit 4e8d380).
   * - R10
     - The coarse range needed more capacitance change than the fixed tank capacitance allowed.
     - serious
     - L 0.8 to 1.0 nH, fixed part at most 40 % of the tank, divider and buffer inputs at most
       15 fF a side.
     - DCO bench fixed-capacitance estimate and range rows at the extremes
     - Met on the schematic: the fixed part is 36 to 38 % of the tank and the range rows hold at the
       three corners and at both crossings (dco bench, `signoff sim` at commit 4e8d380).
   * - R11
     - Ten reference cycles on transistors could not tell the loop's correction from free drift of
       the preset code.
     - serious
     - Two runs from one preset state either side of the lock point; the correction is half the
       change of their difference.
     - loop bench (correction_ps, row lock_sign)
     - Met on the schematic at the three corners: correction 9.59, 11.60 and 11.70 ps at tt, ss_hot
       and ff_cold from ±4.5 steps, a settled tank and the dither on; the common drift the two runs
       cancel is 59, 45 and 124 ppm, over the project's 100 ppm at ff_cold (loop bench (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic);
       listed).
   * - R12
     - The CI plan had no time margin.
     - moderate
     - Settling run near lock, DCO table by per-bit superposition, faults on short benches, cost
       per step measured first.
     - CI wall time in a clean clone, recorded with each bench's minutes
     - Open. CI took 53 minutes on a clean clone with 8 cores at e0984a2 against the 30-minute aim;
       listed as ci-time. The README gives each bench's minutes.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 19 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - In lock the error is below one TDC step, so e is only +1 or −1 and the detector acts as a
       bang-bang one. With about 1 ps rms at the TDC its gain is several times the linear 1/step the
       loop was designed with, which raises peaking, and the quantisation term of the jitter
       budget doubles.
     - serious
     - The decode takes the middle of each bin, e = ±(q − ½). A known dither of one step in four
       levels ahead of the vernier is subtracted in the decode (T1).
     - model bandwidth, peaking and jitter with the dither and the input jitter in the run; TDC
       bench dither levels
     - In part. The decode takes the bin midpoint and subtracts the known dither level (the logic
       bench (RTL on the event model, commit ecfd840), cases t1: mean reading within 1/8 step of the
       true phase with the dither on). The TDC's dither cells and the model's bandwidth, peaking and
       jitter with the dither in the run are not built yet (listed as review-s1).
   * - S2
     - After band search nothing aligns div64 to the reference, so saturated acquisition builds
       up about 12 ns of lag, overshoots and can take fine to a rail twice, raising cal_fail on a
       good chip.
     - serious
     - Realign the divider to clk_ref2 after band search and after every 16 consecutive saturated
       updates (a restart input on the divider).
     - logic bench S2 case; model cold start with both signs of residual
     - Met in the logic bench (RTL on the event model, commit ecfd840): the divider is restarted
       after the band search and after 16 consecutive full-scale readings, and eight cases at ±40
       MHz of residual with the first div64 rise 400 ps early to 1 ns late all lock. The slowest,
       with the first rise 1 ns late, locks at 19.72 µs after 13 realignments, so its margin to 20
       µs is small. The model's cold start is not built yet.
   * - S3
     - A short band-search window that reads exactly 64 can keep a wrong upper bit, which the
       lower bits can't correct; the search ends about 72 MHz from the target.
     - serious
     - When a short window reads exactly 64, repeat the trial with a 128 T_s window before deciding
       the bit.
     - logic bench case with a trial code 72 MHz high
     - Met in the logic bench (RTL on the event model, commit ecfd840): a trial 72 MHz high that
       reads exactly 64 in a short window is repeated with 128 T_s, its bit is dropped and the loop
       locks.
   * - S4
     - A code residue can cancel the smallest trim step, so a ramp never returns and lock never
       comes; where trim ends, averaging N reads the gain low.
     - serious
     - Keep s at 2 or more, take G from the mean of 1/N over up and down ramps, and give each ramp
       a time-out that returns to acquisition.
     - logic bench trim cases with a residue of one LSB and at ±0.25/G LSB
     - Met in the logic bench (RTL, commit 2712f70): the first pair at each step takes the residue
       out of the held code, so at ±0.25/G LSB over G = 0.05 to 0.26 no ramp times out and G reads
       within −2.2 to +5.1 %.
   * - S5
     - A reference lost during band search keeps a half-searched band, so fine reaches its rail
       twice and cal_fail is raised with a good reference.
     - serious
     - If the reference is lost before the first lock, restart from band search when it returns;
       keep band and integrator only after a completed lock.
     - logic bench case with a 200 ns reference dropout during band search
     - Met in the logic bench (RTL on the event model, commit ecfd840): a reference lost during the
       band search restarts it on the return, and the loop locks.

Third round: the first loop
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 19 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - B1
     - The TDC word was registered on the falling clk_ref2 edge and the whole filter had to reach
       the fine register in 6.4 ns; on the slow Liberty with a 5 % derate it took 15.7 ns.
     - serious
     - Pipelined filter with the code outputs registered and updated outside the vernier's
       measuring window; loop gains set for the added latency.
     - synthesis and timing on the slow Liberty (the flow's slack later); model with the real
       latency
     - Met for synthesis: the filter is pipelined in two falling-edge stages (2.5 T_s from the
       measuring rise to the code change), the codes are registered and change on the clk_ref2 fall,
       and the worst setup slack is +1.636 ns on the kit's slow Liberty with a 5 % derate and ideal
       clocks (logic.setup_slack_ns, commit ecfd840). Routed timing waits for the flow and the model
       with the real latency for the model (listed).
   * - B2
     - The DCO frequency rose 1440 ppm from 4.5 to 16 ns at tt and the benches read it early, so
       both closed loop runs drifted the same way by about 40 ps in five updates.
     - serious
     - The slow node shortened, frequencies read once the drift is under about 50 ppm, closed runs
       from a settled state.
     - loop bench common drift of its two runs (loop.common_drift_ppm); DCO bench drift at read
     - Met for the DCO on the schematic: the gate common mode returns through a follower and
       0.5 kohm, and the bench reads each frequency once its period moves less than 50 ppm over
       3 ns (row dco_drift, dco bench, `signoff sim` at commit 4e8d380). The loop bench's closed runs from a settled state
       come with its rework.
   * - B3
     - Supply pushing was about 110 MHz/V, so a −40 dBc spur at 78.125 MHz allowed only 14 mV of
       ripple on a rail shared with the logic, the TDC and a switching fine bit line.
     - serious
     - Tail with headroom; pushing printed by the DCO bench; a supply input in the model.
     - spur rows with pushing times the estimated ripple (model)
     - In part. The tail stays in saturation and the common-mode target follows vdd. The bench
       prints pushing at the code nearest 5 GHz: +33, +26 and +77 MHz/V at tt, ss_hot and ff_cold,
       +106 and −11 MHz/V at the crossings (dco bench, `signoff sim` at commit 4e8d380). Above the plan's
       20 MHz/V except at ff 125 °C (listed as dco-pushing); the model's supply input and the spur
       rows are listed.
   * - B4
     - At ss −40 °C 1.14 V every bit 0 gave a start-up gain of 1.34 and the oscillation decayed; at
       ff 125 °C 1.14 V the core drew 3.6 mA. Every DCO transient started from a kick near full
       swing, and coil Q = 12 was never simulated.
     - serious
     - DCO current held over temperature; start-up shown from a 10 mV kick at both ends of the
       bank, at both Q.
     - DCO bench start-up gain at both ends, both Q; crossing runs at ss −40 °C and ff 125 °C
     - Met on the schematic. The bias feeds the DCO from a beta multiplier and a threshold
       reference together, the NMOS gates are AC-coupled, and every transient starts from a 10 mV
       kick. The lowest start-up gain over both ends and both Q is 2.47, 2.06 and 2.72 at tt, ss_hot
       and ff_cold, 2.78 at ss −40 °C and 2.05 at ff 125 °C, and dco_core draws at most 2.70, 2.44,
       2.98, 2.39 and 2.89 mA in oscillation (rows dco_startup and dco_current, dco bench, `signoff sim` at commit 4e8d380,
       crossings with --at).
   * - B5
     - The behavioural model ran the 5 GHz carrier, about 0.7 s of CPU a simulated ns, so a 20 µs
       cold start would take about 4 CPU hours.
     - serious
     - A phase-domain DCO and divider.
     - the model bench's cold start within the CI budget at every corner
     - Open. The phase-domain model is not built yet (listed as model).

Third round: the revised plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 19 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - T1
     - Near lock the ±½ decode and the integer fine code either stopped the proportional path and
       let the integrator ring (about 2.2 and 2.9 ps rms at tt and ff_cold) or toggled the code at
       every sign flip (a 3 dB bandwidth near 5 MHz at ss_hot).
     - serious
     - One step of dither in four levels on div64's path into the PFD, made of vernier cells,
       stepped pseudo-randomly and subtracted in the decode.
     - TDC bench dither levels; model bandwidth, peaking and jitter with the dither in the run
     - In part. The logic steps dither[1:0] by a pseudo-random sequence, subtracts the level in the
       decode and turns it off by CONTROL[3] (the logic bench, cases t1). The TDC's dither stage gives
       0.28, 0.47 and 0.79 steps at tt and the same within 0.06 at ss_hot and ff_cold (tdc bench (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic)),
       and the loop bench's closed runs step it (levels 0 3 2 1 0 1). The model rows with the dither
       in the run are not built yet.
   * - T2
     - With div64 held low across a clk_ref2 rise during a restart, the PFD kept the reference
       edge, so a DCO 3 MHz fast read "slow" for 16 updates and the gear pushed about 24 LSB the
       wrong way.
     - serious
     - The PFD held cleared through the TDC's hold input and released on the same clk_ref2 fall
       as the restart, that update's reading discarded; the divider's restart a one-shot.
     - logic bench T2 case; TDC bench restart run
     - In part. div_restart is one T_s wide and the reading taken under it is discarded; a restart
       with the DCO 3 MHz fast and the first div64 edge 30 ps before the aligned rise reads right
       and locks (the logic bench (RTL on the event model, commit ecfd840), case t2_restart_edge).
       On transistors the TDC bench runs a restart under hold at the three corners: the reading after
       it repeats the one before and the PFD gives no edge while held; the divider's restart one-shot
       releases div64 a fixed 20 to 23 DCO cycles after it at the five corners (divider deck, notes on
       the divider's restart release). The loop bench drives the divider's restart and the TDC's hold
       from div_restart (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic).
   * - T3
     - The settling run with the transistor TDC would cost 30 to 45 minutes a corner, so a corner
       of the loop bench would take 76 to 91 minutes in sequence.
     - moderate
     - The settling run as a third ngspice beside the two transistor runs, its accepted steps
       measured on ten updates before it was committed.
     - the CI time table in the README
     - Open. The settling run is not built yet (listed as model and lock_settle).
   * - T4
     - The comparison runs started exactly 4 steps from the lock point, a TDC bin edge, so the first
       reading was q = 4 or 5 and the corrections differed by a third.
     - serious
     - Start mid-bin at ±4.5 steps from the corner's fitted zero, check q = 5 there, and compare
       code sequences before picoseconds.
     - loop bench first q of each run (loop.first_q_high, loop.first_q_low)
     - In part. The closed runs start at ±4.5 steps from the corner's fitted zero and print their
       first words: q 5 and 5 at tt, 5 and 4 at ss_hot, 7 and 5 at ff_cold (loop bench (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic)). Away
       from tt a step of offset stays between the TDC alone and the whole IP (listed with the drift).
   * - T5
     - After a reference outage the monitor cleared mon_ref_lost at once while the clk_ref2 domain
       still held lock, so `lock` was high for 13 to 38 ns with the phase unknown.
     - serious
     - mon_ref_lost is cleared by a handshake only after the clk_ref2 domain has dropped lock.
     - logic bench reference-loss case, `lock` checked at every div64 edge after the return
     - Met in the logic bench (RTL on the event model, commit ecfd840): after a 10 µs reference loss
       in lock the flag rises after 10 div64 cycles (logic.ref_loss_cycles), lock stays low at every
       div64 edge from the loss to 64 T_s after the return, and mon_ref_lost clears only after the
       clk_ref2 domain has dropped lock.

Fourth round: verification and CI time
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 19 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - U1
     - The planned CI added up to more CPU than 8 cores give in two hours, and the same run takes
       35 to 51 minutes from one machine to the next.
     - serious
     - A budget per bench in CPU minutes (430 in all, 60 minutes of wall), the whole deck cut to 0.7
       and the TDC's update to 0.6 of the first cut's cost before the settling run enters CI, and
       the work landed in parts.
     - the README's CI table against the budget
     - In part. The TDC costs 0.44 of the first cut's CPU an update side by side (note on the TDC's
       cost). The whole deck costs 0.82 of the first cut's like for like and 0.74 with dco_core merged
       in both; the loop bench runs the merged deck, 0.53 of the first cut's (note on the loop deck's
       cost). The loop bench takes 37 to 42 CPU minutes a corner against 95; the tdc bench 9 to 12
       against 5 (listed as loop-deck-cost and tdc-bench-cost).
   * - U2
     - Four transistor updates fall short of the ten reference cycles that the check asks for, and
       behind the pipelined filter they halve the correction.
     - serious
     - Ten reference cycles (five updates, 64 ns); the model compared from the first code change on.
     - loop bench first q and code sequence of each run
     - In part. The loop bench runs txclk_ctrl with its pipeline and prints each run's TDC word and
       fine code an update: at tt the run started high reads q 4, 4, 4, 4, 3, 3 with fine 150, 150,
       150, 148, 148, 148 (`signoff sim` at commit 4906eab). The runs now last ten reference cycles
       from a mid-bin start and print each run's first word and codes: fine 150, 150, 150, 147, 148,
       147 in the run started high at tt (loop bench (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic)).
   * - U3
     - A 1 µs settling run from 4.5 steps still holds the pull-in in its last microsecond.
     - serious
     - The TDC stays on transistors, the run goes on until the flag has been high for 1 µs, and the
       frequency comes from a straight-line fit of the phase.
     - the settling run's code, TDC word and flag per update
     - Open. The settling run is not built yet (listed as lock_settle and lock_flag).
   * - U4
     - Presets written through clocked registers cost three updates of the transistor deck.
     - moderate
     - Register reset values set by the bench, or a backdoor load at time 0.
     - the loop bench's cost per run
     - Met. A bench wrapper (benches/loop_logic.sv) loads the codes, the gains scaled by the
       calibrated G and the tracking state into txclk_ctrl as its reset ends, so the first update
       already tracks; a closed run costs 12 to 13 CPU minutes (loop bench at the three corners (`signoff sim` on the tree of the commit with the hand-written TDC arbiters, schematic)).
   * - U5
     - The DCO's slow settling makes every settled reading cost tens of nanoseconds.
     - serious
     - The slow node found and shortened, so that the DCO is within 50 ppm 8 ns after it starts.
     - a DCO-bench figure of the drift at 8 ns
     - Met on the schematic, counted from the moment the swing reaches 90 % (1.3 to 3.8 ns after the
       10 mV kick): at most 15, 18 and 20 ppm at tt, ss_hot and ff_cold and 26 and 16 ppm at the
       crossings, both Q (row dco_drift, dco bench, `signoff sim` at commit 4e8d380). Counted from the kick it is 78 to
       154 ppm at the three corners, from the common-mode loop's ring after build-up
       (note "DCO common-mode limit: slow after start-up, then ringing").
