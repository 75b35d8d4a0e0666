# Loop bench: common drift above 100 ppm at ff_cold

## Cause
With the settled start and the clk_ref2 delay taken from the free runs, the loop bench at ff_cold
gave a common drift of -123.7 ppm (-1.58 ps an update) and -59.2 ppm at tt. Both closed runs run
slow at the preset code before the loop has changed it: over 12 to 20 ns the tank ran at
4.999650 GHz at tt and 4.999506 GHz at ff_cold, against 4.999978 and 4.999917 GHz read from the
free runs for the same code, so 66 and 82 ppm low. The free runs read the preset by a straight line
between fine 64 and fine 192. At ff_cold the TDC also reads the two starts unevenly (+6.5 steps for
the run placed 4.5 steps high, -4.5 for the one placed low), so the loop sees a common lead and
pulls the mean code down by half an LSB.

## Fix
Not built. The next step is a third free run at the preset code, read over the same 8 ns, to find
whether the straight-line reading or the closed runs' circuit (TDC enabled later, dither on,
logic tracking) makes the 66 to 82 ppm.
