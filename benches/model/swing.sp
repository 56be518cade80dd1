* Output limits of the open-loop amplifier
vdd vdd 0 {vdd}
vplus plus 0 0.95
vminus minus 0 0.9
rplus plus inp 10k
rminus minus inn 10k
xbias vdd 0 nbias pbias bias
xcore vdd 0 inp inn out 0 0 0 0 0 0 0 nbias core
cload out 0 100p

* Drive the inputs 50 mV apart each way
.control
op
let out_high = v(out)
print out_high
alter vplus dc=0.85
op
let out_low = v(out)
print out_low
.endc
