# DCO range sat too high, then its fixed capacitance grew past 40 %

## Cause
The first banks (coarse unit 16/0.15 um, fine 0.75/0.15 um) were sized from the small-signal
C-V of one varactor at a 0.5 V single-ended swing. In oscillation the swing was 0.42 V and the
pair and loads were smaller than estimated: the first run oscillated from 5.18 to 6.39 GHz
(tt). Centring it with a 170 fF MIM fill across the tank worked, but with the wider pair
(see the note on the starved pair) the fixed capacitance reached 500 fF, 44 % of the tank,
and the coarse step fell to 11 MHz.

## Fix
The coarse unit moved to L = 0.18 um (large-signal on/off ratio 2.0 against 1.77 at 0.15 um),
so the same tuning needs less off capacitance; the fill was removed and the wide pair's own
capacitance stands in for it. Coarse unit 15/0.18 um (15 fingers), fine unit 0.75/0.15 um.
Result at tt: 4.52 to 5.49 GHz, coarse step 12.8 MHz, fine LSB 0.53 MHz, fixed part 38 %.

## Runs
The dco bench at tt for each sizing (scratch copies of the cell, then spice/dco_core.spice).
