* Amplifier core with estimated wire loads

* n1 and Cc's plate on it are separate ports, so that a testbench can break the inner Miller loop
.subckt core_open vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias n1 cc_plate
xfirst vdd vss inp inn n1 diode nbias first_stage
xsecond vdd vss n1 n2 nbias second_stage
xfourth vdd vss n1 n2 drive drive_b nbias fourth_stage
xthird vdd vss drive drive_b out third_stage
xdac vdd vss trim5 trim4 trim3 trim2 trim1 trim0 trim_mode n1 diode nbias trim_dac

* Cc, 21 x 21 um, about 0.9 pF, with its top plate on n1
xcc cc_plate out sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1

* Wire loads, estimated
* Floorplan of about 190 x 190 um: the DAC's unit array (40 stacks of ten W=0.5 L=20 devices,
* near 16000 um2 with its decoder) fills the lower half, the first-stage mirror (two rows of
* interdigitated 21 um fingers, near 200 x 20 um) runs across the top, the input pair sits under
* the mirror's centre, second and fourth stages to its right, the third stage in the right-hand
* corner at the pin, and Cc between the fourth and third stages.
* Wires are met1 straps in the arrays and met2 between blocks, about 0.3 um wide. The kit's
* extraction figures give 26 aF/um2 and 41 aF/um of fringe for met1, 18 aF/um2 and 38 aF/um for
* met2, so near 0.09 fF/um to substrate, and a neighbour at 1 um adds about 0.04 fF/um.
* Each load is 0.13 fF/um times the routed length, times 1.5 for detours, vias and crossings.
* n1: mirror drain strap 200 um, pair, second and fourth stages and Cc 150 um, DAC line 100 um
cwire_n1 n1 vss 90f
* diode: mirror gate and drain straps 400 um, pair 30 um, DAC line 100 um
cwire_diode diode vss 100f
* n2: second stage to the fourth stage's gate, 60 um
cwire_n2 n2 vss 15f
* drive: fourth stage to the third stage 80 um, gate strap through the interleaved array 60 um
cwire_drive drive vss 30f
* drive_b: fourth stage to the sink mirror's copy device, 100 um
cwire_drive_b drive_b vss 20f
* out: drain straps 80 um and the route to the pin and to the trim switch 150 um, 2 um wide
* met3, and Cc's bottom plate over the substrate (about 10 fF)
cwire_out out vss 70f
.ends core_open

* The core as the schematic benches see it before the layout replaces it
.subckt core_estimated vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias
xopen vdd vss inp inn out trim5 trim4 trim3 trim2 trim1 trim0 trim_mode nbias n1 n1 core_open
.ends core_estimated
