* Supply power
.include ../spice/buffer.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vin src 0 0.9
rsource src in 10k
xbuffer vdd 0 in out 0 0 0 0 0 0 0 decision buffer
cload out 0 100p

.control
tran 20n 60u 0 20n
meas tran supply_current avg i(vdd) from=50u to=60u
meas tran supply_voltage avg v(vdd) from=50u to=60u
let power_mw = -supply_current*supply_voltage*1000
print power_mw
.endc
