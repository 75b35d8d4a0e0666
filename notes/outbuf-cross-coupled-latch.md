# Output buffer: cross-coupled inverters held the paths apart

A pair of quarter-size cross-coupled inverters between the P and N paths was meant to align their edges. With
the incomplete swings of the inner stages at 5 GHz the latch won: it kept the P path high and the N path low
(p2 never below 0.86 V, n2 never above 0.37 V) and clk_p stayed at 0 V.

Fix: the latch is removed. The two paths are identical, each with its own duty loop, and the measured skew
between clk_p and clk_n crossings is a few ps.

Run: benches/run_block.sh outbuf tt with the latch in (no clk_p edges).
