# DCO bench: two mismatch samples gave no value

## Cause
In `signoff sim signoff/txclk.toml dco --corner tt` (16 samples), the sample path's anchor
transient (coarse 32, fine 128, real divider, output buffer and bias) failed in two samples.
In sample 8 ngspice stopped with "Transient op failed, timestep too small", naming the bias
block's enable inverter output (`xbias.enb`), after gmin and source stepping had both failed.
In sample 16 the same transient ran for 17 CPU minutes without finishing and was stopped by
hand. The divider's TSPC nodes float at DC, and under source stepping the bias enable
inverter passes through its trip point, so the operating point search has no good path.
The other 14 samples gave smallest steps of 0.45 to 0.94 and largest of 1.10 to 1.82 mean steps.

## Fix
Every deck of the bench now carries `.options rshunt=1e12` (a 1 Tohm shunt on each node, far
below any current that matters here) and `.nodeset v(xbias.enb)=0`. The anchor deck of
sample 16, rerun by hand with the current netlists and the shunt alone, completed in 1.9 CPU
minutes; sample 8 still failed with the shunt alone and completed in 1.7 CPU minutes with the
`.nodeset` added. The first full run of the 16 samples with the change is the CI run
recorded in the README.
