* Start-up from supply ramps
.include ../spice/buffer.spice

* Ramps of 10 us and 1 ms, and the corner's supply as a level
vfast vdd_fast 0 pwl(0 0 10u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})
vlevel level 0 {vdd}
vin src 0 0.9

* Each buffer has its own source resistance, because an unpowered buffer loads its input
rsource_fast src in_fast 10k
rsource_slow src in_slow 10k

* Trim code at 1.8 V levels, scaled to each buffer's supply as a register's outputs would be
vmode trim_mode 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
bmode_fast mode_fast 0 v=v(vdd_fast)*v(trim_mode)/1.8
bfast5 fast5 0 v=v(vdd_fast)*v(trim5)/1.8
bfast4 fast4 0 v=v(vdd_fast)*v(trim4)/1.8
bfast3 fast3 0 v=v(vdd_fast)*v(trim3)/1.8
bfast2 fast2 0 v=v(vdd_fast)*v(trim2)/1.8
bfast1 fast1 0 v=v(vdd_fast)*v(trim1)/1.8
bfast0 fast0 0 v=v(vdd_fast)*v(trim0)/1.8
bslow5 slow5 0 v=v(vdd_slow)*v(trim5)/1.8
bslow4 slow4 0 v=v(vdd_slow)*v(trim4)/1.8
bslow3 slow3 0 v=v(vdd_slow)*v(trim3)/1.8
bslow2 slow2 0 v=v(vdd_slow)*v(trim2)/1.8
bslow1 slow1 0 v=v(vdd_slow)*v(trim1)/1.8
bslow0 slow0 0 v=v(vdd_slow)*v(trim0)/1.8

* The fast buffer's blocks as in the buffer, with a servo at the core's non-inverting input that holds
* the pin at the input while a trim decision is taken (design notes, operating-point benches in one run).
* The slow buffer stays out of trim mode, since only the fast buffer's decisions are read.
xfast_bias vdd_fast 0 nbias_fast pbias_fast bias
xfast_core vdd_fast 0 core_inp_fast inn_fast out_fast fast5 fast4 fast3 fast2 fast1 fast0 mode_fast nbias_fast core
xfast_switch vdd_fast 0 mode_fast in_fast out_fast switch_inp_fast inn_fast decision trim_switch
cwire_inp_fast core_inp_fast 0 10f
cwire_inn_fast inn_fast 0 10f
cwire_nbias_fast nbias_fast 0 20f
vservo servo 0 0
bservo core_inp_fast switch_inp_fast v=v(servo)*(v(in_fast)-v(out_fast))
xslow vdd_slow 0 in_slow out_slow slow5 slow4 slow3 slow2 slow1 slow0 0 decision_slow buffer
cload_fast out_fast 0 100p
cload_slow out_slow 0 100p

* Shunt capacitance on every node
* The extraction leaves nodes of a few attofarads, on which the time step collapses while the supply ramps at 27 and 85 C.
* 1 fF a node lets every corner finish; with 10 fF the ramps at ff and sf ran for more than 27 minutes.
.option cshunt=1e-15

* Start the trim search's operating points at 1.8 V from the first guess, since from the simulator's
* own they need gmin stepping. The DAC's nets are named as in the extraction.
.include guess.inc
.nodeset v(out_fast)={guess_out} v(inn_fast)={guess_inn} v(nbias_fast)={guess_nbias}
+ v(pbias_fast)={1.8-guess_pbias} v(xfast_core.diode)={1.8-guess_diode} v(xfast_core.drive)={1.8-guess_drive}
+ v(xfast_core.drive_b)={1.8-guess_drive_b} v(xfast_core.n1)={1.8-guess_n1} v(xfast_core.n2)={1.8-guess_n2}
+ v(xfast_core.xdac_nunit)={guess_nunit} v(xfast_core.xdac_pref)={1.8-guess_pref} v(xfast_core.xdac_ncopy)={guess_ncopy}
+ v(out_slow)={guess_out} v(xslow.inn)={guess_inn} v(xslow.nbias)={guess_nbias}
+ v(xslow.pbias)={1.8-guess_pbias} v(xslow.xcore.diode)={1.8-guess_diode} v(xslow.xcore.drive)={1.8-guess_drive}
+ v(xslow.xcore.drive_b)={1.8-guess_drive_b} v(xslow.xcore.n1)={1.8-guess_n1} v(xslow.xcore.n2)={1.8-guess_n2}
+ v(xslow.xcore.xdac_nunit)={guess_nunit} v(xslow.xcore.xdac_pref)={1.8-guess_pref} v(xslow.xcore.xdac_ncopy)={guess_ncopy}

* Trim at 27 C and 1.8 V, as in production, with both supplies held
.control
let corner_level = @vlevel[dc]
set corner_vdd = "$&corner_level"
set corner_temp = $temp
option temp=27
alter @vfast[pwl] = [ 0 1.8 1 1.8 ]
alter @vslow[pwl] = [ 0 1.8 1 1.8 ]
set trim_level = 1.8
set decision_test = "v(out_fast) gt v(in_fast)"
alter vservo dc = 1
.endc
.include trim_rule.inc

* Power up at the corner with the code found
.control
alter vservo dc = 0
let trim_code = $trim_code
print trim_code
option temp=$corner_temp
alter @vfast[pwl] = [ 0 0 10u $corner_vdd ]
alter @vslow[pwl] = [ 0 0 1m $corner_vdd ]
tran 50n 1.1m 0 200n
meas tran idle_current avg i(vfast) from=1.05m to=1.1m
let idle_ua = -idle_current*1e6
print idle_ua

* Time from the end of each ramp to the last exit from 1 mV of the input
set settle_band = 1m
set settle_names = ( startup_us startup_us )
set settle_nodes = ( out_fast out_slow )
set settle_targets = ( in_fast in_slow )
set settle_starts = ( 10u 1m )
set settle_ends = ( 1.09m 1.09m )
.endc
.include settle.inc
