* Extracted core as a follower
.include ../build/netlist/bias.spice

* Supply, bias from its schematic, input through the DAC's source resistance
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
vin source 0 0.9
rsource source inp 10k
xcore vdd 0 inp out out 0 0 0 0 0 0 0 nbias core
cload out 0 100p

* DC error at the operating point. A transient from a supply ramp takes minutes a corner on the extracted DAC.
.control
op
let error_mv = 1000*abs(v(out)-0.9)
print error_mv
.endc
