# Loop bench: free runs without the TDC predicted the wrong frequency

To save time the free runs that pick the preset first left the TDC out (its div64 input gate kept as
the load). At tt they put fine 122 of band 35 at 5.000026 GHz over their last 8 ns, and the closed runs
started within 3 ps of the intended phase, but from then on both closed runs gained about 25 ps an
update on the reference, so the DCO ran near 5.010 GHz. The loop pulled the code down 7 LSB in five
updates, too little, and run A's TDC reached full scale at samples 4 and 5.

Cause: we first put it down to the time step. Trapezoidal integration makes an LC tank run slow by about
(2 pi f h)^2 / 12, and the TDC and reference edges of the closed runs cut the step every 3.2 ns. At the
4 ps maximum step that error is only 0.13 %, though, so a mean step some percent shorter moves the
simulated frequency by about 0.01 %, and even a vanishing step would move it by less than the 0.2 %
seen. What else the TDC, the reference and the logic change in the tank's frequency is still open. The
free runs must see the same circuit as the closed runs either way.

Fix: the free runs carry the TDC, the reference and the logic (held at the preset), as the closed runs
do; only the short coarse-band passes leave them out. With the TDC in, fine 64 of band 35 runs at
4.979113 GHz over 10 to 18 ns, against 4.971388 GHz over 12 to 20 ns without it (+7.7 MHz), and the
preset moves from fine 122 to fine 106.

Run: loop bench at tt, blocks as of 17:03 (the run of the note on the TDC swap): phase at the six
samples +166, +183, +208, +234, +260, +284 ps (run A) and +81, +99, +129, +162, +194, +223 ps (run B).
