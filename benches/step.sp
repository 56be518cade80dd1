* Follower step settling
.include ../spice/buffer.spice

vdd vdd 0 {vdd}
vin src 0 pwl(0 0.7 2u 0.7 2.02u 1.1 12u 1.1 12.02u 0.7 22u 0.7)
rsource src in 10k
xbuffer vdd 0 in out 0 0 0 0 0 0 0 decision buffer
cload out 0 100p

.control
tran 2n 22u 0 2n

* Final values at the end of each 10 us half
meas tran settled_high find v(out) at=11.95u
meas tran settled_low find v(out) at=21.95u

* Last exit from a 0.4 mV band, which is 0.1% of the step
let rise_error = abs(v(out)-settled_high)
let fall_error = abs(v(out)-settled_low)
meas tran rise_exit when rise_error=0.4m fall=last from=2u to=12u
meas tran fall_exit when fall_error=0.4m fall=last from=12u to=22u
let settle_rise_us = (rise_exit-2u)*1e6
let settle_fall_us = (fall_exit-12u)*1e6
print settle_rise_us settle_fall_us
.endc
