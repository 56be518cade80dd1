* Second stage gain into the fourth stage
.include follower_dc.inc

* Drive n1
chold n1 hold 1
vhold hold 0 dc 0 ac 1

.control
ac dec 20 0.01 1e9
let gain = v(n2)/v(n1)
wrdata second_stage_transfer.txt real(gain) imag(gain)
.endc
