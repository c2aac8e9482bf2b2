v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} 180 -60 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} 320 -60 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 460 -60 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} 600 -60 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} 740 -60 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {master, open while CK low} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 100 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 450 70 0 1 {name=l5 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 410 100 0 0 {name=l6 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 450 130 0 1 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 450 100 0 1 {name=l8 sig_type=std_logic lab=VDDD}
T {1 um: X must rise within the 250 ps low phase} 490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 780 70 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 100 0 0 {name=l10 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 780 130 0 1 {name=l11 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 780 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {X falls during the high phase, not critical} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 100 0 0 {name=MNR1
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
C {devices/lab_pin.sym} 1110 70 0 1 {name=l13 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l14 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1110 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {opens the master pull-down in reset} 1150 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=MPR1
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
C {devices/lab_pin.sym} 1440 70 0 1 {name=l17 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l18 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1440 130 0 1 {name=l19 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1440 100 0 1 {name=l20 sig_type=std_logic lab=VDDD}
T {reset holds X high, so Y stays low} 1480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 100 0 0 {name=MP3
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 70 0 1 {name=l21 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l22 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1770 130 0 1 {name=l23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l24 sig_type=std_logic lab=VDDD}
T {precharge} 1810 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MN2
W=1.5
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
C {devices/lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 80 320 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 350 0 1 {name=l27 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {evaluate: 1.5 um stack, the 2 GHz path at ss_hot} 160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 320 0 0 {name=MN3
W=1.5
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
C {devices/lab_pin.sym} 450 290 0 1 {name=l29 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 410 320 0 0 {name=l30 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 450 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {clocked foot} 490 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 320 0 0 {name=MP4
W=2.5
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
C {devices/lab_pin.sym} 780 290 0 1 {name=l33 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 320 0 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 350 0 1 {name=l35 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 780 320 0 1 {name=l36 sig_type=std_logic lab=VDDD}
T {slave pull-up: 2.5 um so N3 rises about as fast as it falls} 820 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 320 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1110 290 0 1 {name=l37 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1070 320 0 0 {name=l38 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1110 350 0 1 {name=l39 sig_type=std_logic lab=N31}
C {devices/lab_pin.sym} 1110 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {slave pull-down: 0.84 um, kept weak to match MP4} 1150 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 320 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1440 290 0 1 {name=l41 sig_type=std_logic lab=N31}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l42 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 320 0 0 {name=MPR2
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
C {devices/lab_pin.sym} 1770 290 0 1 {name=l45 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1730 320 0 0 {name=l46 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1770 350 0 1 {name=l47 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l48 sig_type=std_logic lab=VDDD}
T {reset: state high, Q low, holds without a clock} 1810 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MNT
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
C {devices/lab_pin.sym} 120 510 0 1 {name=l49 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 80 540 0 0 {name=l50 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 570 0 1 {name=l51 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 120 540 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {always-on pass gate stands for the first QB inverter} 160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 540 0 0 {name=MPT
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
C {devices/lab_pin.sym} 450 510 0 1 {name=l53 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 410 540 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 570 0 1 {name=l55 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 450 540 0 1 {name=l56 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 540 0 0 {name=MPQ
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
C {devices/lab_pin.sym} 780 510 0 1 {name=l57 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 540 0 0 {name=l58 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 780 570 0 1 {name=l59 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 540 0 1 {name=l60 sig_type=std_logic lab=VDDD}
T {Q: next stage clock pin and an output driver} 820 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 540 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 1110 510 0 1 {name=l61 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1070 540 0 0 {name=l62 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 1110 570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 540 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 540 0 0 {name=MPA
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
C {devices/lab_pin.sym} 1440 510 0 1 {name=l65 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l66 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l67 sig_type=std_logic lab=QBA}
C {devices/lab_pin.sym} 1440 540 0 1 {name=l68 sig_type=std_logic lab=VDDD}
T {QB, two inverters from the state} 1480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 540 0 0 {name=MNA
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
C {devices/lab_pin.sym} 1770 510 0 1 {name=l69 sig_type=std_logic lab=QBA}
C {devices/lab_pin.sym} 1730 540 0 0 {name=l70 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1770 570 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 540 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MPB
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
C {devices/lab_pin.sym} 120 730 0 1 {name=l73 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 760 0 0 {name=l74 sig_type=std_logic lab=QBA}
C {devices/lab_pin.sym} 120 790 0 1 {name=l75 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 120 760 0 1 {name=l76 sig_type=std_logic lab=VDDD}
T {QB: one output driver} 160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 760 0 0 {name=MNB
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
C {devices/lab_pin.sym} 450 730 0 1 {name=l77 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 410 760 0 0 {name=l78 sig_type=std_logic lab=QBA}
C {devices/lab_pin.sym} 450 790 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 760 0 1 {name=l80 sig_type=std_logic lab=VSS}
