* Follower step settling
.include ../spice/buffer.spice

vdd vdd 0 {vdd}
vin src 0 pwl(0 0.7 2u 0.7 2.02u 1.1 12u 1.1 12.02u 0.7 22u 0.7)
rsource src in 10k
xbuffer vdd 0 in out 0 0 0 0 0 0 0 decision buffer
cload out 0 100p

* Settle to 0.4 mV, 0.1% of the step, judged over 10 us each way
* The step is capped at 10 ns, a ninth of the inner loop's period near 11 MHz, and the error
* control takes it lower on the edges. A 2 ns cap took about four times the CPU time and moved the
* settling by at most 2.4 ns. Only the input and the pin are saved.
.control
save in out
tran 10n 22u 0 10n
set settle_band = 0.4m
set settle_names = ( settle_rise_us settle_fall_us )
set settle_nodes = ( out out )
set settle_targets = ( out out )
set settle_starts = ( 2u 12u )
set settle_ends = ( 11.95u 21.95u )
.endc
.include settle.inc

* Curve for the datasheet
.control
wrdata step_curve v(in) v(out)
.endc
