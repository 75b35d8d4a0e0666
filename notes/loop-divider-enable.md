# Loop bench: divider started by en miscounted its first period

With the divider's `en` raised at 0.3 ns, the free runs on transistors (dco_core, divider, bias and
output buffer, coarse 35) gave a first div32 period of 47 tank cycles at fine 64 and 51 at fine 192,
and a div64 edge at 4.57 ns in both runs that did not follow the tank at all. The divider's clock-gate
bias (rhigh divider with a 38 fF decoupling capacitor, about 2 ns) and its input coupling (39 k with
24 fF) settle for about 4 ns after `en`, and the first stage misses tank cycles meanwhile. The count
until the aligned edge then depended on the code, so the aligned edge could not be predicted.

Fix: the loop deck enables every block at the operating point, where the divider's bias is already
settled. The divider then counts 32 from its first tank cycles. The bench checks that both free runs
reach their aligned div64 edge after the same number of tank cycles, and stops with a message if not.
The Verilog-A divider holds its latches clear for its first 0.3 ns instead, since at a symmetric
operating point it would sit at its metastable midpoint.

Run: dco_core, divider and bias at tt, 16 ns with `en` high at the operating point, fine codes 0 and
64: div32 edges after 7, 39 and 71 tank cycles, div64 after 7 and 71, in both runs.
