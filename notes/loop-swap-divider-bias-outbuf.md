# Loop swap: divider, bias and output buffer on transistors

After dco_core we replaced the Verilog-A divider, the ideal bias currents and the capacitive
output-buffer load by spice/divider.spice, spice/bias.spice and spice/outbuf.spice (50 fF and 20 fF of
wire on each output), keeping the gate-level TDC, and ran the loop bench at tt.

| figure (tt) | dco_core alone on transistors | with divider, bias, output buffer |
|---|---|---|
| coarse 24 / 40 at fine 128, 2 to 5 ns | 4.887 / 5.085 GHz | 4.850 / 5.061 GHz |
| band chosen | 33 | 35 |
| fine 64 / 192, last 8 ns of 20 ns | (not run) | 4.971306 / 5.034461 GHz |
| fine LSB | 0.516 MHz | 0.493 MHz |
| cost of the deck | 14 s CPU per ns | 10.4 s CPU per ns |

The divider and buffer inputs pull the bands down by about 30 MHz, as their input capacitance should.
The deck found the divider's start problem described in the note on the divider enable: with `en`
raised during the run, its first div32 period counted 47 or 51 tank cycles, depending on the code, while
its clock bias settled. The closed runs of this swap were stopped there; with every block enabled at
the operating point the divider counts 32 from its first tank cycles, and the closed-loop figures are
those of the whole IP in the note on the TDC swap.
