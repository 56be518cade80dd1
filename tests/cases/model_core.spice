* Core cut down from an extraction
.subckt core vdd vss inp inn out nbias
X91 n1 out sky130_fd_pr__cap_mim_m3_1 l=22 w=20
Cw0 diode n1 64f
Cw1 n1 out 5.7e-14
Cw2 xdac_nunit diode 2e-15
Cw3 n1 net_12_3_n4_5 3e-15
Cw4 xfirst_tail vss 5e-15
Cw5 net_1 net_2 1e-15
Cw6 xdac_nunit xdac_pref 1e-15
Cw7 xthird_unknown out 1e-15
.ends core
