v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Third stage} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=drive}
C {ipin.sym} -160 -40 0 0 {name=p4 lab=drive_b}
C {opin.sym} -160 0 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=Mcopy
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
C {lab_pin.sym} 180 -160 0 0 {name=l6 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 220 -190 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -130 0 1 {name=l8 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 220 -160 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {Copies the drive_b side current to the sink mirror.} 330 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 0 {name=Msink_diode
W=1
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
C {lab_pin.sym} 1080 -160 0 0 {name=l10 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1120 -190 0 1 {name=l11 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1120 -130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -160 0 1 {name=l13 sig_type=std_logic lab=vss}
T {Sink mirror reference.} 1230 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 40 0 0 {name=Msource
W=448
L=1
nf=64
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
C {lab_pin.sym} 180 40 0 0 {name=l14 sig_type=std_logic lab=drive}
C {lab_pin.sym} 220 10 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 70 0 1 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 40 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {32 copies of M5b, about 470 uA at 1.8 V. L=1 holds the current
within 1% while the pin moves from 0.7 to 1.1 V.} 330 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=Msink
W=32
L=0.5
nf=32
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
C {lab_pin.sym} 1080 40 0 0 {name=l18 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1120 10 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 70 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 40 0 1 {name=l21 sig_type=std_logic lab=vss}
T {32 copies of the sink diode, so the push-pull currents balance.} 1230 0 0 0 0.25 0.25 {}
