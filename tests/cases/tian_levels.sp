* Known loop whose gain follows the input level, for the double-injection measure
.control
set loop_inputs = ( 2 1 )
.endc
.include ../../benches/tian.inc
.param loop_v=1 loop_i=0

* Inverting gain of 1000 times the level of vin, with poles at 1 kHz and 1 MHz
vin level 0 dc 1
bamplifier pole1_in 0 v = -1000*v(level)*v(loop_f)
rpole1 pole1_in pole1 1k
cpole1 pole1 0 159.1549n
ebuffer1 pole2_in 0 pole1 0 1
rpole2 pole2_in pole2 1k
cpole2 pole2 0 159.1549p
ebuffer2 drive 0 pole2 0 1

* Source and load resistances make the two injections differ
rsource drive loop_r 100
vloop loop_f loop_r dc 0 ac {loop_v}
iloop 0 loop_f dc 0 ac {loop_i}
rinput loop_f 0 1k
.end
