* Core with a capacitor that has no value
.subckt core vdd vss inp inn out nbias
xcc n1 out sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
Cw0 diode n1
.ends core
