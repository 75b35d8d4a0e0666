# Acquisition gear: no margin at high loop gain with the pipelined filter

With 2.5 T_s from the measuring rise to the code change, the acquisition gear (Kp ×2, Ki ×4) has a
phase margin of 29° at G = 0.26, 2° at G = 0.4 and none at G = 0.5 (z-domain loop, tracking
defaults 0.6155 and 0.00999). In the logic bench's trim_fail_g050 case the loop oscillated between
the two full-scale readings and never came within one step for 8 updates, so trim was never entered
and trim_fail was never raised.

Fix: the gear acts only on full-scale readings. In range the loop has the tracking gains, whose margin
is 34° even at G = 0.5, and out of range the detector is a relay anyway, so the gear only speeds up
frequency acquisition.

Run: logic bench, signoff sim logic, build/runs/logic-4: trim_fail_g050 reaches trim and raises
trim_fail (G measured 0.540); the R3 sweep passes at G = 0.05 and 0.26.
