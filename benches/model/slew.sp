* Follower slew on a 0.4 V step
.include ../../spice/buffer.spice

vdd vdd 0 {vdd}
vin src 0 pwl(0 0.7 0.2u 0.7 0.22u 1.1 1.6u 1.1 1.62u 0.7 3u 0.7)
rsource src in 10k
xbuffer vdd 0 in out 0 0 0 0 0 0 0 decision buffer
cload out 0 100p

* The step is capped at 10 ns as in the step bench, a ninth of the inner loop's period
.control
save out
tran 10n 3u 0 10n
wrdata slew_step.txt v(out)
.endc
