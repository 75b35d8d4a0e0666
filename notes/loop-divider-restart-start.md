# Loop bench: the divider's start moved with the code again

## Cause
With the divider's restart register and the TDC's hold and dither wired to the logic, the loop bench
stopped at ss_hot with "the divider's start depends on the code": the first div32 rise of the free
runs came after 8 tank cycles at fine 64 and after 10 at fine 192, and every later edge kept that
offset. At tt the same check stopped the bench with 67 and 68 cycles, but there the divider counted
alike and only the count was wrong: div64 rises about 195 ps after its tank edge, close to one tank
period, so the edge fell just before the next tank edge in one run and just after it in the other.

At ss_hot the operating point was the same in both runs. The TSPC chain's dynamic nodes solve to mid
levels at DC (q1 0.13 V, q3 0.22 V, q5 0.34 V), and the master and slave latches toggled on the same
tank cycles in both runs. The chain's clock c, though, starts from the CML-to-CMOS stage's balanced
output, and its first low pulse is a runt whose width follows the tank's phase. The first TSPC stage
toggled on it at fine 192 and missed it at fine 64. Holding the chain at the restart preset's count
through the operating point gave clean levels but left the same two-cycle offset, so the runt, not
the chain's start state, sets it.

## Fix
- The count check reads the tank cycle with its fraction at each div64 rise and accepts two runs
  within half a cycle, so a rise that lags its tank edge by about a period counts once.
- The logic wrapper raises div_restart at 1.35 ns for 800 ps, in every run, once the CML clock runs
  clean. The restart register samples it on the free-running clock copy, presets the chain and
  releases it on a fixed clock edge, so div64 rises at a fixed count of tank cycles after the
  restart whatever the first clock pulses did. The same pulse holds the TDC's PFD, which is enabled
  only 4 ns before the aligned edge anyway.
- The aligned edge is the second div64 rise after the restart (near 20.5 ns), so the clk_ref2 fall
  that ends the TDC's hold always comes before the aligned pair.

## Runs
Free decks of the loop bench at ss_hot, coarse 37, fine 64 and 192, 8 ns, with the chain held at the
preset through the operating point: first div32 rise at tank cycle 23.6 and 25.7, the chain's first
stage rising at tank cycle 4.4 against 2.9, and the master latch crossing zero at cycles 1.29, 3.27,
5.25 in both runs.
