v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=CKP}
C {devices/ipin.sym} 180 -60 0 0 {name=p2 lab=CKN}
C {devices/opin.sym} 320 -60 0 0 {name=p3 lab=CK2G}
C {devices/iopin.sym} 460 -60 0 0 {name=p4 lab=IREF}
C {devices/iopin.sym} 600 -60 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} 740 -60 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} 880 -60 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNB
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 50 uA} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 100 0 0 {name=MNT
W=2
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 450 70 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 410 100 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 450 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail, 4 x 50 uA} 490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=MNP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 1 {name=l9 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 740 100 0 0 {name=l10 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 780 130 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 0.4 V swing switches it fully} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 100 0 0 {name=MNN
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1110 70 0 1 {name=l13 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l14 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1110 130 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1110 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 100 0 0 {name=RLN
L=4.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l18 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {load, 2.5 kohm} 1480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 100 0 0 {name=RLP
L=4.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 70 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1750 130 0 0 {name=l21 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 320 0 0 {name=CCA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 0 {name=l23 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 100 350 0 0 {name=l24 sig_type=std_logic lab=S1N}
T {coupling, about 50 fF, top plate on the inverter side} 160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 320 0 0 {name=CCB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 430 290 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 430 350 0 0 {name=l26 sig_type=std_logic lab=S1P}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 320 0 0 {name=RFA
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 290 0 0 {name=l27 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 760 350 0 0 {name=l28 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 740 320 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {self-bias, 50 kohm, corner well below 2 GHz} 820 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1090 320 0 0 {name=RFB
L=49.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1090 290 0 0 {name=l30 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1090 350 0 0 {name=l31 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1070 320 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 320 0 0 {name=MP1A
W=1.28
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l33 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l34 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l35 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l36 sig_type=std_logic lab=VDDD}
T {biased at its own trip point, so duty follows the input} 1480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 320 0 0 {name=MN1A
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 290 0 1 {name=l37 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1730 320 0 0 {name=l38 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1770 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MP1B
W=1.28
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l41 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 540 0 0 {name=l42 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 570 0 1 {name=l43 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 120 540 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 430 540 0 0 {name=MN1B
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 450 510 0 1 {name=l45 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 410 540 0 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 450 570 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 540 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 540 0 0 {name=MP2A
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 510 0 1 {name=l49 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 540 0 0 {name=l50 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 780 570 0 1 {name=l51 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 780 540 0 1 {name=l52 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1090 540 0 0 {name=MN2A
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1110 510 0 1 {name=l53 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1070 540 0 0 {name=l54 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1110 570 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 540 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 540 0 0 {name=MP2B
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 510 0 1 {name=l57 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l58 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l59 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1440 540 0 1 {name=l60 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1750 540 0 0 {name=MN2B
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 510 0 1 {name=l61 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1730 540 0 0 {name=l62 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1770 570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 540 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MPXA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 730 0 1 {name=l65 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 760 0 0 {name=l66 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 120 790 0 1 {name=l67 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 120 760 0 1 {name=l68 sig_type=std_logic lab=VDDD}
T {weak cross pair keeps A2 and B2 complementary} 160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 760 0 0 {name=MNXA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 450 730 0 1 {name=l69 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 410 760 0 0 {name=l70 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 450 790 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 760 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 760 0 0 {name=MPXB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 730 0 1 {name=l73 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 760 0 0 {name=l74 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 780 790 0 1 {name=l75 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 780 760 0 1 {name=l76 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1090 760 0 0 {name=MNXB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1110 730 0 1 {name=l77 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1070 760 0 0 {name=l78 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1110 790 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 760 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 760 0 0 {name=MP3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 730 0 1 {name=l81 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l82 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1440 790 0 1 {name=l83 sig_type=std_logic lab=CK2G}
C {devices/lab_pin.sym} 1440 760 0 1 {name=l84 sig_type=std_logic lab=VDDD}
T {drives the first divider stage} 1480 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 760 0 0 {name=MN3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 730 0 1 {name=l85 sig_type=std_logic lab=CK2G}
C {devices/lab_pin.sym} 1730 760 0 0 {name=l86 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1770 790 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 760 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 100 980 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 950 0 0 {name=l89 sig_type=std_logic lab=CK2G}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {estimated wire load} 160 1020 0 0 0.2 0.2 {}
