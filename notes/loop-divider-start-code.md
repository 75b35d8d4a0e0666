# Loop bench stopped at ss_hot: the divider's start moved with the code

## Cause
The loop bench interpolates the preset's aligned div64 edge between two free runs at fine 64 and
fine 192, so both runs must start the divider on the same tank cycle. With the redesigned DCO the
tank starts from the bench's initial condition, dips to about 0.47 V peak differential near 1 ns
at ss_hot and then grows to 0.65 V. The divider's master latch starts balanced (its load resistors
differ by only 4 %), and during the dip it fell one CML cycle later at fine 192 than at fine 64.
The first div32 edge came after 9 and 11 tank cycles and the first div64 edge after 42 and 44, so
the bench stopped at ss_hot ("the divider's start depends on the code"). At tt the two runs agreed.

## Fix
The loop deck drives the latch's outputs with the same 100 uA, 200 ps kick that the DCO bench
uses, so the latch falls the same way at once whatever the code. The kick is in the bench, not in
the divider.

## Runs
The two free decks of `signoff sim signoff/txclk.toml loop --corner ss_hot` at commit ee3270e,
copied and run with and without the kick (run folder lk): without it the first div32 edges fell at
tank cycles 9 and 11, with it at cycle 6 in both runs, and div64 at cycle 39 in both.
