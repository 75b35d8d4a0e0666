# Loop filter: one combinational pass missed the slow corner

The first loop registered the TDC word on the falling clk_ref2 edge and ran the whole filter (ones
count, ±(2q − 1), Kp·e and Ki·e, two clamped sums, rounding) into the fine register on the next rise,
6.4 ns later. On the kit's slow Liberty with a 5 % derate that path took 15.7 ns. With trim the
gains became registers, so the multiplies grew as well.

Fix: the filter runs in two stages, both on the falling edge. Stage 1 counts the ones, adds the
dither back and forms the products with the gear; stage 2 updates the integrator and rounds into
the fine register, which drives the bank pins directly. The integrator is kept half an LSB high, so
rounding is a shift, and the clamped cases are summed beside the plain one. The gains are copied
into the falling-edge domain at each update, because the register block's rising-edge outputs
otherwise fed the multipliers in half a cycle (slack −0.77 ns in the first synthesis). The register
block also got its own rising-edge reset release, since a release on the fall gave its flops only
half a cycle of recovery time. The code now changes on the fall 2.5 T_s after the measuring rise,
away from the vernier's window, and the tracking Ki was set for that latency.

Run: Yosys read_slang and synth on sg13g2_stdcell_slow_1p08V_125C, OpenSTA with a 5 % derate and ideal
clocks (clk_ref2 12.8 ns on both edges, div32 5.5 ns, div64 11 ns), on the first pipelined filter. Worst setup
slack +1.40 ns in the clk_ref2 domain (stage 1; stage 2 takes 8.6 ns of its 12.8 ns), +1.65 ns in the
div64 monitor. On the fast Liberty +3.33 ns, worst hold +0.12 ns. The same after OpenROAD
repair_design buffering, which leaves the reset net unbuffered; reset recovery is still met (+2.05 ns).

The logic bench now makes this check itself (benches/logic_synth.tcl, logic_timing.tcl and
logic.sdc). It maps the gates for delay and buffers and sizes them as the stock flow's speed script
does, and gives each asynchronous reset net a sg13g2_buf_16, because unbuffered the release of the
clk_ref2 domain's 688 flops took 17 ns and showed as a false recovery failure of −8.6 ns. With the
register block's write error and gain clamp and the trim's shorter gain division in, the worst setup
slack is +1.636 ns (reg_rdata to the register bus under its 3 ns budget), +2.57 ns flop to flop in
the clk_ref2 domain, +2.19 ns in the div64 monitor and +3.19 ns in the div32 counter, and recovery
+4.78 ns (logic bench at commit ecfd840).
