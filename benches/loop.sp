* Follower loop gain
.include ../spice/buffer.spice

* Run the loop at both ends of the input range and at its middle, unless the deck names its own levels
* The middle comes last, so that the datasheet's curve is the one at 0.9 V.
.control
if $?loop_inputs = 0
  set loop_inputs = ( 0.7 1.1 0.9 )
end
.endc
.include tian.inc
.param loop_v=1 loop_i=0

vdd vdd 0 {vdd}
vin src 0 0.9
rsource src in 10k

* Follower with the injection at the feedback input
xbias vdd 0 nbias pbias bias
xcore vdd 0 inp loop_f out 0 0 0 0 0 0 0 nbias core
xswitch vdd 0 0 in out inp loop_r decision trim_switch
vloop loop_f loop_r dc 0 ac {loop_v}
iloop 0 loop_f dc 0 ac {loop_i}
cload out 0 100p

* Curve for the datasheet
.control
wrdata loop_curve loop_db loop_phase
.endc
