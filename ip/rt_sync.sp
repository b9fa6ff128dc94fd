* rt_sync: reset synchroniser

.subckt rt_sync dvdd vss ck ckb rst rstn run runb
* two flip-flops on ck, cleared at once by rst
x1 dvdd vss ck ckb dvdd rst rstn q1 q1b rt_dffr
x2 dvdd vss ck ckb q1 rst rstn run runb rt_dffr
.ends rt_sync
