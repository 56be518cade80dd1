v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second stage} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=n1}
C {opin.sym} -160 -40 0 0 {name=p4 lab=n2}
C {ipin.sym} -160 0 0 0 {name=p5 lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=M3
W=1.3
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
C {lab_pin.sym} 180 -160 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -190 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -130 0 1 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 -160 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {At about 1.4 times a mirror finger's current, W/L 0.33 puts the gate voltage within
15 mV of the mirror's at every corner, so the input pair's drains sit at the same voltage.
W=1 L=2 sat 33 to 102 mV lower and left 0.4 to 1 mV of systematic offset.
The gate is kept near 5 um2, because gate area on n1 costs phase margin.} 330 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -160 0 0 {name=M3load
W=2
L=20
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
C {lab_pin.sym} 1080 -160 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 -190 0 1 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 -130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -160 0 1 {name=l13 sig_type=std_logic lab=vss}
T {L=20 like the first-stage tail, so that the current follows the mirror's
over process and temperature. About 0.27 uA at tt, which keeps the second stage slow.} 1230 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=Mcap
W=10
L=10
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
C {lab_pin.sym} 180 40 0 0 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 10 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 70 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l17 sig_type=std_logic lab=vss}
T {MOS capacitor, about 1 pF from n2 to ground.
The fourth stage's input capacitance is bootstrapped by its tail node, so it does not load n2.
Without this capacitor the second stage's unity-gain frequency reaches the inner Miller loop
and the follower oscillates near 3 MHz.} 330 0 0 0 0.25 0.25 {}
