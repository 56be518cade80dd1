* Known settling for the settling measure
vsource src 0 pwl(0 0.7 2u 0.7 2.02u 1.1 12u 1.1 12.02u 0.7 22u 0.7)

* Rising edge through 100 ns, falling edge through 200 ns
rrise src out 1k
crise out 0 100p
rfall src slow 2k
cfall slow 0 100p

.control
tran 2n 22u 0 2n
set settle_band = 0.4m
set settle_names = ( rise_us fall_us late_us )
set settle_nodes = ( out slow out )
set settle_targets = ( out slow out )
set settle_starts = ( 2u 12u 2u )
set settle_ends = ( 11.95u 21.95u 1.5u )
.endc
.include ../../benches/settle.inc
.end
