* Follower offset at 0.9 V
.include ../../spice/buffer.spice

vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k
xbuffer vdd 0 in out 0 0 0 0 0 0 0 decision buffer
cload out 0 100p

.control
op
let offset_v = v(out)-v(in)
print offset_v
.endc
