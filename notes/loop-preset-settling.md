# Loop bench: preset picked before the tank had settled

With the transistor DCO in the loop deck the preset fine code was picked from two 5 ns passes read
from 2 to 5 ns, but the free run at that code ran 1612 ppm fast. The transistor tank keeps settling for
tens of nanoseconds after the start (swing 0.925 V at 2 ns, 0.861 V at 20 ns, common mode 0.68 to 0.70 V),
and its frequency rises as the swing falls: 4.998 GHz at 2 to 4 ns, 5.0106 GHz at 18 to 20 ns. A preset
1612 ppm off drifts 21 ps an update, which would carry the TDC past full scale within four updates.

Fix: the fine code comes from two free runs of 20 ns (fine 64 and 192 at the chosen coarse band), each
read over its last 8 ns, which is where the closed runs start. The same two runs give the preset's
div64 edge: the tank phase is linear in the code over this span, so the edge lies between the two
runs' edges in proportion to the code. No third free run is needed.

Run: loop deck with transistor dco_core and coil, Verilog-A divider and a gate-level TDC at tt;
coarse 33, fine 134 picked from the 5 ns passes; free run 5.008061 GHz over 2 to 20 ns.
