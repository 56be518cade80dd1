* Core whose Cc is broken at n1
.subckt core vdd vss inp inn out nbias
xcc cc_plate out sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
Cw0 diode n1 1f
.ends core
