v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -520 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 -480 0 0 {name=p4 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=4 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {W=2 L=4 mirror unit at 1 uA, strong inversion for matching} 90 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M4 L=4 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l17 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Copy of M3, feeds the diode M1} 90 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5 L=4 W=2 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 70 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {Copy of M3, feeds the nbias diode with 1 uA} 90 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M1 L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l29 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 -270 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -300 0 0 {name=l31 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W/L=40 unit, weak inversion at 1 uA (gm/Id near 24 at 27 C)} 1090 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2a L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l35 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 30 0 1 {name=l36 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 0 0 0 {name=l37 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M2b L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l40 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1270 30 0 1 {name=l41 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1230 0 0 0 {name=l42 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1270 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M2c L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 30 0 1 {name=l46 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1480 0 0 0 {name=l47 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1520 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M2d L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1770 30 0 1 {name=l51 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1730 0 0 0 {name=l52 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1770 0 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M2e L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l55 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 190 0 1 {name=l56 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 160 0 0 {name=l57 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 160 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 160 0 0 {name=M2f L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1270 130 0 1 {name=l60 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1270 190 0 1 {name=l61 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1230 160 0 0 {name=l62 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1270 160 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=M2g L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l65 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 190 0 1 {name=l66 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1480 160 0 0 {name=l67 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1520 160 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 160 0 0 {name=M2h L=1 W=40 nf=8 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1770 130 0 1 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1770 190 0 1 {name=l71 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1730 160 0 0 {name=l72 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1770 160 0 1 {name=l73 sig_type=std_logic lab=vss}
T {K=8, true copies of the M1 unit} 960 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 500 0 0 {name=R1 L=33.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 0 1 {name=l76 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1000 530 0 1 {name=l77 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 980 500 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 500 0 0 {name=R2 L=33.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 470 0 1 {name=l80 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1250 530 0 1 {name=l81 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1230 500 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 500 0 0 {name=R3 L=33.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 470 0 1 {name=l84 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1500 530 0 1 {name=l85 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1480 500 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 500 0 0 {name=R4 L=33.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1750 470 0 1 {name=l88 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1750 530 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 500 0 0 {name=l90 sig_type=std_logic lab=vss}
T {4 x 33.8 um in series, 66k sets I = n kT ln(K)/(q R) = 1 uA} 960 420 0 0 0.25 0.25 {}
T {L sets 0.50 uA in the W=1 L=4 reference} 960 445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6a L=4 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l96 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 400 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=M6b L=4 W=1 nf=1 model=nfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l99 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 270 430 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 400 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 270 400 0 1 {name=l102 sig_type=std_logic lab=vss}
T {Two copies of the W=1 L=4 reference, 0.5 uA each} -40 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MS1 L=8 W=0.42 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l105 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 670 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l107 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 700 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {Weak pbias copy, pulls z to vdd once the loop runs, then carries no current} 90 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MS2 L=0.5 W=2 nf=1 model=nfet_01v8_lvt mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l111 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 930 0 1 {name=l112 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 900 0 0 {name=l113 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 900 0 1 {name=l114 sig_type=std_logic lab=vss}
T {Low-threshold detector, pulls z low while pbias - nbias is above its threshold (loop dead)} 90 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MS3 L=2 W=1 nf=1 model=pfet_01v8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l117 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 1070 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l119 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 1100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {Injects a few uA into vn while z is low} 90 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 930 0 1 {name=l124 sig_type=std_logic lab=pbias}
T {0.8 pF MIM, holds pbias at vdd during the supply ramp,} 1090 880 0 0 0.25 0.25 {}
T {so the detector sees the dead loop at -40 C} 1090 905 0 0 0.25 0.25 {}
