v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fourth stage} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=n1}
C {ipin.sym} -160 -40 0 0 {name=p4 lab=n2}
C {opin.sym} -160 0 0 0 {name=p5 lab=drive}
C {opin.sym} -160 40 0 0 {name=p6 lab=drive_b}
C {ipin.sym} -160 80 0 0 {name=p7 lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -160 0 0 {name=M4a
W=40
L=0.26
nf=4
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
C {lab_pin.sym} 180 -160 0 0 {name=l8 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -190 0 1 {name=l9 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 220 -130 0 1 {name=l10 sig_type=std_logic lab=t4}
C {lab_pin.sym} 220 -160 0 1 {name=l11 sig_type=std_logic lab=vss}
T {W/L 154 keeps 14 uA in weak inversion with a small gate on n1,
which sets the inner loop's crossover.
lvt for headroom at 1.62 V.} 330 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -160 0 0 {name=M4b
W=40
L=0.26
nf=4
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
C {lab_pin.sym} 1080 -160 0 0 {name=l12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 -190 0 1 {name=l13 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1120 -130 0 1 {name=l14 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1120 -160 0 1 {name=l15 sig_type=std_logic lab=vss}
T {W/L 154 keeps 14 uA in weak inversion with a small gate on n1,
which sets the inner loop's crossover.
lvt for headroom at 1.62 V.} 1230 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 40 0 0 {name=M5a
W=14
L=1
nf=2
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
C {lab_pin.sym} 180 40 0 0 {name=l16 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 220 10 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 70 0 1 {name=l18 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 220 40 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {Diode loads keep the gain low and the outputs fast.
The third stage copies them, at the same L.} 330 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 40 0 0 {name=M5b
W=14
L=1
nf=2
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
C {lab_pin.sym} 1080 40 0 0 {name=l20 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1120 10 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 70 0 1 {name=l22 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1120 40 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {Diode loads keep the gain low and the outputs fast.
The third stage copies them, at the same L.} 1230 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M4tail
W=44
L=4
nf=4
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
C {lab_pin.sym} 180 240 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 210 0 1 {name=l25 sig_type=std_logic lab=t4}
C {lab_pin.sym} 220 270 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l27 sig_type=std_logic lab=vss}
T {44 copies of the W=1 reference, about 27 uA,
because the narrow reference carries less per um.} 330 200 0 0 0.25 0.25 {}
