# A reading taken before a restart reached the filter after it

div_restart holds the PFD and the reading captured under it was marked invalid, but the reading
captured on the fall where the restart began was still in the pipeline. It reached the filter once
acquisition started and moved the fine code by 15 LSB on a phase that no longer existed (logic bench,
T2 case, from 128 to 113 before the first real reading).

Fix: the decode reports a reading as valid only while div_restart is low, so both the reading in
hand when the restart begins and the one taken under it are dropped.

Run: logic bench, signoff sim logic, build/runs/logic-4: t2_restart_edge passes, the first reading
after the restart is a short lead and fine never rises above 128.
