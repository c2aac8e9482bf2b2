v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} 180 -60 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} 320 -60 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} 460 -60 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} 600 -60 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} 740 -60 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} 880 -60 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPD0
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
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=D0N}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {keeps both paths non-inverting, same input load as the D1 pass gate} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 100 0 0 {name=MND0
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
C {devices/lab_pin.sym} 450 70 0 1 {name=l5 sig_type=std_logic lab=D0N}
C {devices/lab_pin.sym} 410 100 0 0 {name=l6 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 450 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=MN0T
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
C {devices/lab_pin.sym} 780 70 0 1 {name=l9 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 740 100 0 0 {name=l10 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 780 130 0 1 {name=l11 sig_type=std_logic lab=D0N}
C {devices/lab_pin.sym} 780 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {D0 latch, closes on CK fall, pass gate 0.64/0.84} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 100 0 0 {name=MP0T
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
C {devices/lab_pin.sym} 1110 70 0 1 {name=l13 sig_type=std_logic lab=D0N}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l14 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1110 130 0 1 {name=l15 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1110 100 0 1 {name=l16 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1420 100 0 0 {name=MP0I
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
C {devices/lab_pin.sym} 1440 70 0 1 {name=l17 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l18 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1440 130 0 1 {name=l19 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1440 100 0 1 {name=l20 sig_type=std_logic lab=VDDD}
T {1.0/0.64: drives the next latch or a select input} 1480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=MN0I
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
C {devices/lab_pin.sym} 1770 70 0 1 {name=l21 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l22 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 1770 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 320 0 0 {name=MP0F1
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
C {devices/lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 320 0 0 {name=l26 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 120 350 0 1 {name=l27 sig_type=std_logic lab=F0P}
C {devices/lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VDDD}
T {keeper, minimum width: static hold for the 2 ns phases at 250 MHz} 160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 320 0 0 {name=MP0F2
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
C {devices/lab_pin.sym} 450 290 0 1 {name=l29 sig_type=std_logic lab=F0P}
C {devices/lab_pin.sym} 410 320 0 0 {name=l30 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 450 350 0 1 {name=l31 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 450 320 0 1 {name=l32 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 320 0 0 {name=MN0F2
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
C {devices/lab_pin.sym} 780 290 0 1 {name=l33 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 740 320 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 780 350 0 1 {name=l35 sig_type=std_logic lab=F0N}
C {devices/lab_pin.sym} 780 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1090 320 0 0 {name=MN0F1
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
C {devices/lab_pin.sym} 1110 290 0 1 {name=l37 sig_type=std_logic lab=F0N}
C {devices/lab_pin.sym} 1070 320 0 0 {name=l38 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1110 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 320 0 0 {name=MN1T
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
C {devices/lab_pin.sym} 1440 290 0 1 {name=l41 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l42 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l43 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {D1 latch, closes on CK fall} 1480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 320 0 0 {name=MP1T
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
C {devices/lab_pin.sym} 1770 290 0 1 {name=l45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1730 320 0 0 {name=l46 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1770 350 0 1 {name=l47 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l48 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MP1I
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
C {devices/lab_pin.sym} 120 510 0 1 {name=l49 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 540 0 0 {name=l50 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 120 570 0 1 {name=l51 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 120 540 0 1 {name=l52 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 430 540 0 0 {name=MN1I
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
C {devices/lab_pin.sym} 450 510 0 1 {name=l53 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 410 540 0 0 {name=l54 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 450 570 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 540 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 540 0 0 {name=MP1F1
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
C {devices/lab_pin.sym} 780 510 0 1 {name=l57 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 540 0 0 {name=l58 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 780 570 0 1 {name=l59 sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 780 540 0 1 {name=l60 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1090 540 0 0 {name=MP1F2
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
C {devices/lab_pin.sym} 1110 510 0 1 {name=l61 sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 1070 540 0 0 {name=l62 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1110 570 0 1 {name=l63 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1110 540 0 1 {name=l64 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 540 0 0 {name=MN1F2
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
C {devices/lab_pin.sym} 1440 510 0 1 {name=l65 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l66 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l67 sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 1440 540 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 540 0 0 {name=MN1F1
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
C {devices/lab_pin.sym} 1770 510 0 1 {name=l69 sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 1730 540 0 0 {name=l70 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1770 570 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 540 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MN2T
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
C {devices/lab_pin.sym} 120 730 0 1 {name=l73 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 80 760 0 0 {name=l74 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 120 790 0 1 {name=l75 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 120 760 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {D1 delay latch, closes on CK rise} 160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 760 0 0 {name=MP2T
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
C {devices/lab_pin.sym} 450 730 0 1 {name=l77 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 410 760 0 0 {name=l78 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 450 790 0 1 {name=l79 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 450 760 0 1 {name=l80 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 760 0 0 {name=MP2I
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
C {devices/lab_pin.sym} 780 730 0 1 {name=l81 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 760 0 0 {name=l82 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 780 790 0 1 {name=l83 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 780 760 0 1 {name=l84 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1090 760 0 0 {name=MN2I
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
C {devices/lab_pin.sym} 1110 730 0 1 {name=l85 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1070 760 0 0 {name=l86 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1110 790 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 760 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 760 0 0 {name=MP2F1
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
C {devices/lab_pin.sym} 1440 730 0 1 {name=l89 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l90 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1440 790 0 1 {name=l91 sig_type=std_logic lab=F2P}
C {devices/lab_pin.sym} 1440 760 0 1 {name=l92 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 760 0 0 {name=MP2F2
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
C {devices/lab_pin.sym} 1770 730 0 1 {name=l93 sig_type=std_logic lab=F2P}
C {devices/lab_pin.sym} 1730 760 0 0 {name=l94 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1770 790 0 1 {name=l95 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1770 760 0 1 {name=l96 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=MN2F2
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
C {devices/lab_pin.sym} 120 950 0 1 {name=l97 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 80 980 0 0 {name=l98 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l99 sig_type=std_logic lab=F2N}
C {devices/lab_pin.sym} 120 980 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 980 0 0 {name=MN2F1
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
C {devices/lab_pin.sym} 450 950 0 1 {name=l101 sig_type=std_logic lab=F2N}
C {devices/lab_pin.sym} 410 980 0 0 {name=l102 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 450 1010 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 980 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 980 0 0 {name=MPS01
W=2.1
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
C {devices/lab_pin.sym} 780 950 0 1 {name=l105 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 980 0 0 {name=l106 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l107 sig_type=std_logic lab=TS0P}
C {devices/lab_pin.sym} 780 980 0 1 {name=l108 sig_type=std_logic lab=VDDD}
T {select D0 while CK low: PMOS 2.1 um so Y rises and falls alike} 820 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 980 0 0 {name=MPS02
W=2.1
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
C {devices/lab_pin.sym} 1110 950 0 1 {name=l109 sig_type=std_logic lab=TS0P}
C {devices/lab_pin.sym} 1070 980 0 0 {name=l110 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1110 1010 0 1 {name=l111 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1110 980 0 1 {name=l112 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 980 0 0 {name=MNS02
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
C {devices/lab_pin.sym} 1440 950 0 1 {name=l113 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l114 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1440 1010 0 1 {name=l115 sig_type=std_logic lab=TS0N}
C {devices/lab_pin.sym} 1440 980 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 980 0 0 {name=MNS01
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
C {devices/lab_pin.sym} 1770 950 0 1 {name=l117 sig_type=std_logic lab=TS0N}
C {devices/lab_pin.sym} 1730 980 0 0 {name=l118 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1770 1010 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 980 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MPS11
W=2.1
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
C {devices/lab_pin.sym} 120 1170 0 1 {name=l121 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l122 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l123 sig_type=std_logic lab=TS1P}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l124 sig_type=std_logic lab=VDDD}
T {select D1 while CK high} 160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 1200 0 0 {name=MPS12
W=2.1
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
C {devices/lab_pin.sym} 450 1170 0 1 {name=l125 sig_type=std_logic lab=TS1P}
C {devices/lab_pin.sym} 410 1200 0 0 {name=l126 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 450 1230 0 1 {name=l127 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 450 1200 0 1 {name=l128 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 1200 0 0 {name=MNS12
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
C {devices/lab_pin.sym} 780 1170 0 1 {name=l129 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l130 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l131 sig_type=std_logic lab=TS1N}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1090 1200 0 0 {name=MNS11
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
C {devices/lab_pin.sym} 1110 1170 0 1 {name=l133 sig_type=std_logic lab=TS1N}
C {devices/lab_pin.sym} 1070 1200 0 0 {name=l134 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1110 1230 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 1200 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1200 0 0 {name=MPY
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
C {devices/lab_pin.sym} 1440 1170 0 1 {name=l137 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1400 1200 0 0 {name=l138 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1440 1230 0 1 {name=l139 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1440 1200 0 1 {name=l140 sig_type=std_logic lab=VDDD}
T {1/2 um: next stage input and 3 fF of wire, or cmos2cml} 1480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1200 0 0 {name=MNY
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
C {devices/lab_pin.sym} 1770 1170 0 1 {name=l141 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l142 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 1770 1230 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 1200 0 1 {name=l144 sig_type=std_logic lab=VSS}
