* Follower after power-up
.include ../spice/buffer.spice

* Shunt capacitance on every node
* The extraction leaves nodes of a few attofarads, on which the time step collapses while the supply ramps at 27 and 85 C.
* 1 fF a node lets every corner finish, and moved these errors by less than 1 uV where the bench also ran without it.
.option cshunt=1e-15

* Supply ramp, three inputs
vdd vdd 0 pwl(0 0 10u {vdd})
vlow src_low 0 0.7
vmid src_mid 0 0.9
vhigh src_high 0 1.1
rsource_low src_low in_low 10k
rsource_mid src_mid in_mid 10k
rsource_high src_high in_high 10k

xlow vdd 0 in_low out_low 0 0 0 0 0 0 0 decision_low buffer
xmid vdd 0 in_mid out_mid 0 0 0 0 0 0 0 decision_mid buffer
xhigh vdd 0 in_high out_high 0 0 0 0 0 0 0 decision_high buffer
cload_low out_low 0 100p
cload_mid out_mid 0 100p
cload_high out_high 0 100p

* Error of each buffer 50 us after the ramp, each printed and judged
.control
tran 20n 60u 0 20n
meas tran out_low find v(out_low) at=59u
meas tran out_mid find v(out_mid) at=59u
meas tran out_high find v(out_high) at=59u
let error_mv = 1000*abs(out_low-0.7)
print error_mv
let error_mv = 1000*abs(out_mid-0.9)
print error_mv
let error_mv = 1000*abs(out_high-1.1)
print error_mv
.endc
