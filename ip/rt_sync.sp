* rt_sync: reset synchroniser. rst_n (asynchronous, active low) clears both flip-flops at once;
* its rise reaches run only through two ck edges, so the divider is freed on a clean edge.
* run high = running; runb = not run (the divider's clear).
.subckt rt_sync dvdd vss ck ckb rst rstn run runb
x1 dvdd vss ck ckb dvdd rst rstn q1 q1b rt_dffr
x2 dvdd vss ck ckb q1 rst rstn run runb rt_dffr
.ends rt_sync
