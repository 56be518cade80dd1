* Start-up from supply ramps
.include ../spice/buffer.spice

* Ramps of 10 us and 1 ms
vfast vdd_fast 0 pwl(0 0 10u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})
vin src 0 0.9

* Each buffer has its own source resistance, because an unpowered buffer loads its input
rsource_fast src in_fast 10k
rsource_slow src in_slow 10k
xfast vdd_fast 0 in_fast out_fast 0 0 0 0 0 0 0 decision_fast buffer
xslow vdd_slow 0 in_slow out_slow 0 0 0 0 0 0 0 decision_slow buffer
cload_fast out_fast 0 100p
cload_slow out_slow 0 100p

* Time from the end of each ramp to the last exit from 1 mV of the settled output
* The band is centred on the settled value, because the untrimmed offset can exceed 1 mV
.control
tran 50n 1.1m 0 200n
meas tran idle_current avg i(vfast) from=1.05m to=1.1m
let idle_ua = -idle_current*1e6
print idle_ua
set settle_band = 1m
set settle_names = ( startup_us startup_us )
set settle_nodes = ( out_fast out_slow )
set settle_starts = ( 10u 1m )
set settle_ends = ( 1.09m 1.09m )
.endc
.include settle.inc
