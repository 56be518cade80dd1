* Input noise
.include ../spice/buffer.spice

vdd vdd 0 {vdd}
vin src 0 dc 0.9 ac 1

* The source resistance is kept noiseless, so that the figure is the buffer's own
rsource src in 10k noisy=0
xbuffer vdd 0 in out 0 0 0 0 0 0 0 decision buffer
cload out 0 100p

.control
noise v(out) vin lin 1 10k 10k
setplot noise1
let noise_nv = inoise_spectrum*1e9
print noise_nv
.endc
