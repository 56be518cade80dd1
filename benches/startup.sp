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

.control
tran 50n 1.1m 0 200n

* Last exit from 1 mV of the settled output, counted from the end of each ramp
* The untrimmed offset can exceed 1 mV, so the band is centred on the settled value
meas tran fast_settled find v(out_fast) at=1.09m
meas tran slow_settled find v(out_slow) at=1.09m
let fast_error = abs(v(out_fast)-fast_settled)
let slow_error = abs(v(out_slow)-slow_settled)
meas tran fast_in when fast_error=1m fall=last
meas tran slow_in when slow_error=1m fall=last
let startup_fast_us = (fast_in-10u)*1e6
let startup_slow_us = (slow_in-1m)*1e6
let startup_us = max(startup_fast_us, startup_slow_us)
print startup_fast_us startup_slow_us startup_us

* Idle current once started
meas tran idle_fast avg i(vfast) from=1.05m to=1.1m
let idle_ua = -idle_fast*1e6
print idle_ua
.endc
