* Extracted core as a follower
.include ../build/netlist/bias.spice

* Supply ramp, bias from its schematic, input through the DAC's source resistance
vdd vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 nbias pbias bias
vin source 0 0.9
rsource source inp 10k
xcore vdd 0 inp out out 0 0 0 0 0 0 0 nbias core
cload out 0 100p

* Error 50 us after the ramp
.control
tran 20n 60u 0 20n
meas tran out_final find v(out) at=59u
let error_mv = 1000*abs(out_final-0.9)
print error_mv
.endc
