* Fourth and third stages from n1 to the pin
.include follower_dc.inc

* Drive n1 and hold n2
chold n1 hold 1
vhold hold 0 dc 0 ac 1
chold_n2 n2 0 1

.control
ac dec 20 0.01 1e9
let gain = v(out)/v(n1)
wrdata fourth_third_transfer.txt real(gain) imag(gain)
.endc
