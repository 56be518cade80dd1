v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim switch} -200 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_generic_m1.sym} 2000 -160 0 0 {name=R1
W=1
L=1
model=res_generic_m1
mult=1}
C {lab_pin.sym} 2000 -190 0 1 {name=lt1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2000 -130 0 1 {name=lt2 sig_type=std_logic lab=in}
T {Metal 1 tie, so inp is one net with in.
xschem keeps two port labels on one wire as separate nets.} 2100 -200 0 0 0.25 0.25 {}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=trim_mode}
C {ipin.sym} -160 -40 0 0 {name=p4 lab=in}
C {ipin.sym} -160 0 0 0 {name=p5 lab=out}
C {opin.sym} -160 40 0 0 {name=p6 lab=inp}
C {opin.sym} -160 80 0 0 {name=p7 lab=inn}
C {opin.sym} -160 120 0 0 {name=p8 lab=decision}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -160 0 0 {name=Mn_run
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l9 sig_type=std_logic lab=trim_mode_b}
C {lab_pin.sym} 220 -190 0 1 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -130 0 1 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt, because a regular NMOS leaves the gate open at 1.1 V with vdd at 1.62 V (ss, -40 C).} 330 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -160 0 0 {name=Mp_run
W=7
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1080 -160 0 0 {name=l13 sig_type=std_logic lab=trim_mode}
C {lab_pin.sym} 1120 -190 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 -130 0 1 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 -160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Smallest lvt PMOS finger (7 um, L 0.35), because inn drives a 0.3 pF gate.
The gate stays below 8.2 kOhm from 0.6 to 1.2 V at ss, 1.62 V, -40 C.} 1230 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=Mn_trim
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=l17 sig_type=std_logic lab=trim_mode}
C {lab_pin.sym} 220 10 0 1 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 70 0 1 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt, because a regular NMOS leaves the gate open at 1.1 V with vdd at 1.62 V (ss, -40 C).} 330 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 40 0 0 {name=Mp_trim
W=7
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1080 40 0 0 {name=l21 sig_type=std_logic lab=trim_mode_b}
C {lab_pin.sym} 1120 10 0 1 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 1120 70 0 1 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 40 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Smallest lvt PMOS finger (7 um, L 0.35), because inn drives a 0.3 pF gate.
The gate stays below 8.2 kOhm from 0.6 to 1.2 V at ss, 1.62 V, -40 C.} 1230 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=Mn_mode
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l25 sig_type=std_logic lab=trim_mode}
C {lab_pin.sym} 220 210 0 1 {name=l26 sig_type=std_logic lab=trim_mode_b}
C {lab_pin.sym} 220 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Logic inverter for trim_mode_b.} 330 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=Mp_mode
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1080 240 0 0 {name=l29 sig_type=std_logic lab=trim_mode}
C {lab_pin.sym} 1120 210 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 270 0 1 {name=l31 sig_type=std_logic lab=trim_mode_b}
C {lab_pin.sym} 1120 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Logic inverter for trim_mode_b.} 1230 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=Mn_sense
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 440 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 410 0 1 {name=l34 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 220 470 0 1 {name=l35 sig_type=std_logic lab=sense_foot}
C {lab_pin.sym} 220 440 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Weak NMOS against the lvt PMOS puts the threshold near 0.9 V at 1.8 V.} 330 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=Mn_enable
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 540 0 0 {name=l70 sig_type=std_logic lab=trim_mode}
C {lab_pin.sym} 220 510 0 1 {name=l71 sig_type=std_logic lab=sense_foot}
C {lab_pin.sym} 220 570 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l73 sig_type=std_logic lab=vss}
T {Opens the sense inverter outside trim mode, because the pin sits near
its threshold and would draw about 8 uA. decision then rests low.} 330 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 440 0 0 {name=Mp_sense
W=7
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1080 440 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 410 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 470 0 1 {name=l39 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1120 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {lvt, because a regular PMOS is in weak inversion at 0.9 V and pulls the threshold to about 0.7 V.
L=4 holds the current near 8 uA while out sits at the threshold in trim mode.} 1230 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=Mn_decide
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 180 640 0 0 {name=l41 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 220 610 0 1 {name=l42 sig_type=std_logic lab=decision}
C {lab_pin.sym} 220 670 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 640 0 1 {name=l44 sig_type=std_logic lab=vss}
T {L=1 limits the current while out_b passes mid-supply.} 330 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=Mp_decide
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1080 640 0 0 {name=l45 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1120 610 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 670 0 1 {name=l47 sig_type=std_logic lab=decision}
C {lab_pin.sym} 1120 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {L=1 limits the current while out_b passes mid-supply.} 1230 600 0 0 0.25 0.25 {}
