* Follower after power-up
.include ../spice/buffer.spice

* Shunt capacitance on every node
* The extraction leaves nodes of a few attofarads, on which the time step collapses while the supply ramps at 27 and 85 C.
* 1 fF a node lets every corner finish, and moved these errors by less than 1 uV where the bench also ran without it.
.option cshunt=1e-15

* Supply ramp, one buffer
vdd vdd 0 pwl(0 0 10u {vdd})
vin src 0 0.7
rsource src in 10k
xbuffer vdd 0 in out 0 0 0 0 0 0 0 decision buffer
cload out 0 100p

* Error 50 us after the ramp at each input, each printed and judged
* One buffer is ramped once for each input, because three buffers in one matrix share every
* time step and every Newton iteration. The step is capped at 100 ns, a third of the period of
* the follower's loop near 3 MHz. A 20 ns cap held it over the whole settled tail.
.control
save out
set inputs = ( 0.7 0.9 1.1 )
set names = ( out_low out_mid out_high )
set index = 1
foreach input $inputs
  set name = $names[$index]
  alter vin dc = $input
  tran 100n 60u 0 100n
  meas tran $name find v(out) at=59u
  let error_mv = 1000*abs($name - $input)
  print error_mv
  let next = $index+1
  set index = "$&next"
end
.endc
