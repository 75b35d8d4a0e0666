# Output buffer: tail gate line sagging at ss -40 C

At the crossing corner ss, -40 C, 1.14 V the outputs stopped toggling (power 2.5 mW, clk_p stuck low most of
the time). The 0.5 um transmission gate between the mirror diode and the tail gate line was barely on: with
the line near 0.6 V both halves had less than 0.1 V of overdrive at cold, and kickback from the 104 um of tail
gates pulled the line down to 0.564 V while the diode sat at 0.622 V. The tails lost about a third of their
current and the CML swings fell to 0.3 V.

Fix: both halves of the gate are 2 um wide and the line carries a 38 fF MIM capacitor to vss. The line now
follows the diode within 1 mV and the CML swings are back to 0.46 and 0.50 V.

Run: benches/run_block.sh outbuf ss_cold (failed measurements before), and a 60 ns probe of nb and ib.

Still open at this corner: with the gate line fixed the chain toggles at full swing after 60 ns, but the duty
loops then run a limit cycle (integrator swinging 0.4 V) that pushes the chain out of the bias window where it
passes the clock, and the 250 ns measurement finds too few edges. The chain's gain is marginal at ss with
1.14 V and -40 C; a weaker trim or a slower loop is the next thing to try.

The gate line switch has since gone: a replica loop now drives the tail gate line, as described in
the note "Output buffer at ss, -40 C, 1.14 V: too little CML swing for the inverter chain".
