# TDC: hand-written arbiters and the cost of an update

The first cut's TDC had 888 transistors, and the 12 kit flip-flops used as arbiters were 408 of them.
Every PSP instance is evaluated at every Newton iteration, busy or idle, so the arbiters cost as much
as the rest of the block at every time step of every deck that holds the TDC.

## Design

- Each arbiter is a cross-coupled NAND pair whose two pull-up paths are a keeper and a precharge
  transistor. The pair is precharged at each clk_ref2 rise; the first tap to rise pulls its own node
  low and holds the other one high. Twelve transistors with the output inverter and a matching dummy
  on the other node, against 34 in a kit flop.
- A START that is not followed by a STOP before the sample leaves START the winner at every tap, so
  the word reads full scale on its own. The first cut's timeout flop and its gates are gone.
- Bit 0 and the sign come from a sign cell: two nodes precharged low at each clk_ref2 rise, one raised
  by a START that passed through up, the other by one that passed through down. Bit 0 is 1 whenever a
  START came in the cycle. The eleven arbiters give bits 1 to 11 from taps 0 to 10, so no offset
  stage is needed in front of the fast line and the first threshold lies one step from the zero.
- Both lines see the same arbiter input at each tap, so the dummy gates of the first cut are gone.
- A transmission gate and an inverter hold the PFD cleared from hold's rise to the clk_ref2 fall after
  it ends. The div64 input is a vernier stage with two switched MOS capacitors for the dither.

The block has 473 transistors.

## Cost runs

Both TDCs were driven as the TDC bench drives them (reference and div64 through kit inverters, PWL
div64 edges, output loads as capacitors), at tt, from the same header, side by side on one machine.
Each deck ran one start cycle and one lead-in cycle, stopped, printed `rusage all`, then ran ten
updates at offsets of -100 to +100 ps from its own zero and printed `rusage all` again. The figures
are the differences.

| ten updates at tt | first cut | this design | ratio |
|---|---|---|---|
| transistors | 888 | 473 | 0.53 |
| CPU | 198.4 s | 87.8 s | 0.44 |
| CPU an update | 19.8 s | 8.8 s | 0.44 |
| accepted steps an update | 323 | 282 | 0.87 |
| Newton iterations an update | 1749 | 1504 | 0.86 |
| CPU an iteration | 11.3 ms | 5.8 ms | 0.51 |

The machine was loaded by other jobs (load average 13 on 8 cores), so the times are high for both; an
earlier pair on a quieter machine, with the design before the sign latch's longer delays, gave 16.4
and 6.7 s an update (0.41).

The steps fell less than the transistors. About 200 of the 282 steps of an update go to the parts
that switch in every cycle whether the TDC measures or not: the reference buffer, the divide-by-two
flop and the clock buffer at each of the four reference edges, the preset pulse, and the div64 input
and PFD clocks. The vernier lines and the arbiters take about 100 steps, mostly around the clk_ref2
rise. A run with en low costs almost as many steps a cycle as one that measures.

## Bench cost

The TDC bench took 12.5 CPU minutes at tt (92 clk_ref2 cycles), 10.1 at ss_hot (80) and 14.7 at
ff_cold (104), at about 7 s a cycle with two ngspice at once, against a budget of 5. The fine sweep at
a fifth of a step within 60 ps of the zero is 53 cycles at tt and 69 at ff_cold by itself, and the
setup run (dither levels, restart, balance) another 11, so the budget cannot be met at the present
cost of a cycle. What would bring it there is fewer steps in the parts that switch every cycle, or a
fine sweep over a narrower window.
