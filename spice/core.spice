* Amplifier core

.subckt core vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias
xfirst vdd vss inp inn n1 diode nbias first_stage
xsecond vdd vss n1 n2 nbias second_stage
xfourth vdd vss n1 n2 drive drive_b nbias fourth_stage
xthird vdd vss drive drive_b out third_stage
xdac vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_mode n1 diode nbias trim_dac

* Cc, 21 x 21 um, about 0.9 pF, with its top plate on n1
xcc n1 out sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1
.ends core
