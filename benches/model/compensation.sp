* Cc and its divider with n1
.include follower_dc.inc

* Drive the pin, and hold n1 to sense the current through Cc
cdrive out drive_out 1
vdrive drive_out 0 dc 0 ac 1
chold n1 hold 1
vhold hold 0 dc 0 ac 0

.control
ac dec 20 1e3 1e8
let admittance = i(vhold)/v(out)
wrdata compensation_admittance.txt real(admittance) imag(admittance)

* Release n1, which then follows the pin through Cc and its own capacitance
alter chold capacitance=1e-24
ac dec 20 1e3 1e8
let divider = v(n1)/v(out)
wrdata compensation_divider.txt real(divider) imag(divider)
.endc
