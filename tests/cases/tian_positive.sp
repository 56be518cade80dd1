* Known loop of the wrong sign for the double-injection measure
.include ../../benches/tian.inc
.param loop_v=1 loop_i=0

* Non-inverting gain of 1000, which makes the feedback positive, with poles at 1 kHz and 1 MHz
eamplifier pole1_in 0 loop_f 0 1000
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
