# DCO fine-bank MSB carry was 0.6 LSB

## Cause
The bit-line drivers were sized for switching speed only (fine bank: 0.3 um NMOS for the four
low bits, 2 um for the MSB with 256 units). A bit line is the AC return of its units, and the
per-bit .ac steps showed the fine unit's step falling from 0.241 fF (bit 0, 6.7 units per um of
driver) to 0.231 fF (bits 5 to 7, 128 units per um). The MSB was therefore 4 % light against the
sum of the lower bits, and the 127 to 128 step was 0.6 of the mean step before any mismatch.
In a mismatch sample (seed 3) the smallest fine step was 0.52 mean steps.

## Fix
Every driver has the same width per unit: NMOS 0.15 um per fine unit and 0.25 um per coarse
unit (bit 0: 0.3 and 0.5 um, up to 38.4 and 16 um at the MSBs), PMOS twice that. The same
sample now gives fine steps from 0.89 to 1.24 mean steps.

## Runs
The dco bench's sample path at tt, seed 3 (scratch header with mos_tt_mismatch), before and after.
