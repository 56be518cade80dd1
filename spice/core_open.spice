* Amplifier core with estimated wire loads

* n1 and Cc's plate on it are separate ports, so that a testbench can break the inner Miller loop
.subckt core_open vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias n1 cc_plate
xfirst vdd vss inp inn n1 diode nbias first_stage
xsecond vdd vss n1 n2 nbias second_stage
xfourth vdd vss n1 n2 drive drive_b nbias fourth_stage
xthird vdd vss drive drive_b out third_stage
xdac vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_mode n1 diode nbias trim_dac

* Cc, 24 x 24 um, about 1.2 pF, with its top plate on n1
xcc cc_plate out sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

* Wire loads, estimated
cwire_n1 n1 vss 20f
cwire_diode diode vss 10f
cwire_n2 n2 vss 10f
cwire_drive drive vss 30f
cwire_drive_b drive_b vss 30f
cwire_out out vss 60f
.ends core_open

* The core as the schematic benches see it before the layout replaces it
.subckt core_estimated vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias
xopen vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias n1 n1 core_open
.ends core_estimated
