* Amplifier from its schematic leaves, as a follower closed at DC only

vdd vdd 0 {vdd}
vin src 0 0.9 ac 0
rsource src in 10k
xbias vdd 0 nbias pbias bias
xswitch vdd 0 0 in out inp_switch inn_switch decision trim_switch
vinput inp_switch inp dc 0

* First stage and trim DAC, with the current into n1's loads sensed
xfirst vdd 0 inp inn n1_stage diode nbias first_stage
xdac vdd 0 0 0 0 0 0 0 0 n1_stage diode nbias trim_dac
vsense n1_stage n1 dc 0

* Loads on n1, then the pin
xsecond vdd 0 n1 n2 nbias second_stage
xfourth vdd 0 n1 n2 drive drive_b nbias fourth_stage
xthird vdd 0 drive drive_b out third_stage
cload out 0 100p

* Break the feedback above a few microhertz, so that each operating point is the follower's own
lfeedback inn_switch inn 1e12
cfeedback inn 0 1
