v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML latch, transparent while CKP is above CKN} 200 -1080 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=DP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=CKN}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=QP}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=QN}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=IREF}
C {devices/iopin.sym} -400 -720 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -400 -680 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -900 0 0 {name=R1
L=1
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -930 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l2 lab=QN}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l3 lab=VSS}
T {load: 0.4 V swing} 230 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 -900 0 0 {name=R2
L=1
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -930 0 0 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} 460 -870 0 0 {name=l5 lab=QP}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -900 0 0 {name=M1
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -930 0 0 {name=l7 lab=QN}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l8 lab=DP}
C {devices/lab_pin.sym} 740 -870 0 0 {name=l9 lab=track}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l10 lab=VSS}
T {track pair: full switch at 0.4 V, lvt to leave the clock pair its Vds} 750 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -900 0 0 {name=M2
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l11 lab=QP}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l12 lab=DN}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l13 lab=track}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -900 0 0 {name=M3
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -930 0 0 {name=l15 lab=QN}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l16 lab=QP}
C {devices/lab_pin.sym} 1260 -870 0 0 {name=l17 lab=hold}
C {devices/lab_pin.sym} 1260 -900 0 0 {name=l18 lab=VSS}
T {hold pair: wide, keeps the tail node high, lvt as the track pair} 1270 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -900 0 0 {name=M4
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -930 0 0 {name=l19 lab=QP}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l20 lab=QN}
C {devices/lab_pin.sym} 1520 -870 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -900 0 0 {name=M5
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -930 0 0 {name=l23 lab=track}
C {devices/lab_pin.sym} 1740 -900 0 0 {name=l24 lab=CKP}
C {devices/lab_pin.sym} 1780 -870 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l26 lab=VSS}
T {clock pair: switch, standard Vt so that the low side turns off} 1790 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -900 0 0 {name=M6
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -930 0 0 {name=l27 lab=hold}
C {devices/lab_pin.sym} 2000 -900 0 0 {name=l28 lab=CKN}
C {devices/lab_pin.sym} 2040 -870 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 2040 -900 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -660 0 0 {name=M7
L=0.5
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -690 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l32 lab=IREF}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 220 -660 0 0 {name=l34 lab=VSS}
T {tail: 8 x 50 uA} 230 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -660 0 0 {name=M8
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -690 0 0 {name=l35 lab=IREF}
C {devices/lab_pin.sym} 440 -660 0 0 {name=l36 lab=IREF}
C {devices/lab_pin.sym} 480 -630 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 480 -660 0 0 {name=l38 lab=VSS}
T {bias diode, 50 uA} 490 -620 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 -660 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l39 lab=QP}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l40 lab=VSS}
T {estimated wire load} 750 -620 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 -660 0 0 {name=C2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 -690 0 0 {name=l41 lab=QN}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l42 lab=VSS}
T {estimated wire load} 1010 -620 0 0 0.2 0.2 {}
