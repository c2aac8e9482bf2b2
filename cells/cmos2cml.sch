v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=D}
C {devices/opin.sym} 180 -60 0 0 {name=p2 lab=QP}
C {devices/opin.sym} 320 -60 0 0 {name=p3 lab=QN}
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
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=MNSP
W=3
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
C {devices/lab_pin.sym} 780 70 0 1 {name=l9 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 740 100 0 0 {name=l10 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 780 130 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {switch pair, full CMOS gate swing} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 100 0 0 {name=MNSN
W=3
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
C {devices/lab_pin.sym} 1110 70 0 1 {name=l13 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l14 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1110 130 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1110 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 100 0 0 {name=RLP
L=3.26
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l18 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {load, 2 kohm for 0.4 V at 200 uA} 1480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1750 100 0 0 {name=RLN
L=3.26
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1750 70 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1750 130 0 0 {name=l21 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MPA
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
C {devices/lab_pin.sym} 120 290 0 1 {name=l23 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 320 0 0 {name=l24 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 350 0 1 {name=l25 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 120 320 0 1 {name=l26 sig_type=std_logic lab=VDDD}
T {input buffer} 160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 320 0 0 {name=MNA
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
C {devices/lab_pin.sym} 450 290 0 1 {name=l27 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 410 320 0 0 {name=l28 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 450 350 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 320 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 320 0 0 {name=MPP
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
C {devices/lab_pin.sym} 780 290 0 1 {name=l31 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 320 0 0 {name=l32 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 780 350 0 1 {name=l33 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1090 320 0 0 {name=MNP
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
C {devices/lab_pin.sym} 1110 290 0 1 {name=l35 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1070 320 0 0 {name=l36 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1110 350 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 320 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 320 0 0 {name=MNG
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
C {devices/lab_pin.sym} 1440 290 0 1 {name=l39 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l40 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l41 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {always-on pass gate matches one inverter delay} 1480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 320 0 0 {name=MPG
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 290 0 1 {name=l43 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1730 320 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 350 0 1 {name=l45 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l46 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MPN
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
C {devices/lab_pin.sym} 120 510 0 1 {name=l47 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 540 0 0 {name=l48 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 120 570 0 1 {name=l49 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 120 540 0 1 {name=l50 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 430 540 0 0 {name=MNN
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
C {devices/lab_pin.sym} 450 510 0 1 {name=l51 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 410 540 0 0 {name=l52 sig_type=std_logic lab=DG}
C {devices/lab_pin.sym} 450 570 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 540 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 760 540 0 0 {name=CWP
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 510 0 0 {name=l55 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 760 570 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {estimated wire load} 820 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1090 540 0 0 {name=CWN
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1090 510 0 0 {name=l57 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1090 570 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {estimated wire load} 1150 580 0 0 0.2 0.2 {}
