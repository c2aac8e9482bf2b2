v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML 2:1 mux, Y follows A while CKP is above CKN} 200 -1080 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=BN}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=CKP}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=CKN}
C {devices/opin.sym} -400 -760 0 0 {name=p7 lab=YP}
C {devices/opin.sym} -400 -720 0 0 {name=p8 lab=YN}
C {devices/iopin.sym} -400 -680 0 0 {name=p9 lab=IREF}
C {devices/iopin.sym} -400 -640 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -900 0 0 {name=R1
L=0.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -930 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l2 lab=YN}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l3 lab=VSS}
T {load: 500 ohm, 0.4 V at 0.8 mA} 230 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 -900 0 0 {name=R2
L=0.96
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -930 0 0 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} 460 -870 0 0 {name=l5 lab=YP}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -900 0 0 {name=M1
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 740 -930 0 0 {name=l7 lab=YN}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l8 lab=AP}
C {devices/lab_pin.sym} 740 -870 0 0 {name=l9 lab=sela}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l10 lab=VSS}
T {input pairs: 20 um so that 0.4 V steers 0.8 mA fully at slow, hot corners, lvt to leave the clock pair its Vds} 750 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -900 0 0 {name=M2
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l11 lab=YP}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l12 lab=AN}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l13 lab=sela}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -900 0 0 {name=M3
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 1260 -930 0 0 {name=l15 lab=YN}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l16 lab=BP}
C {devices/lab_pin.sym} 1260 -870 0 0 {name=l17 lab=selb}
C {devices/lab_pin.sym} 1260 -900 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -900 0 0 {name=M4
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 1520 -930 0 0 {name=l19 lab=YP}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l20 lab=BN}
C {devices/lab_pin.sym} 1520 -870 0 0 {name=l21 lab=selb}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -900 0 0 {name=M5
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 1780 -930 0 0 {name=l23 lab=sela}
C {devices/lab_pin.sym} 1740 -900 0 0 {name=l24 lab=CKP}
C {devices/lab_pin.sym} 1780 -870 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l26 lab=VSS}
T {clock pair: switch, standard Vt so that the low side turns off} 1790 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -900 0 0 {name=M6
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 2040 -930 0 0 {name=l27 lab=selb}
C {devices/lab_pin.sym} 2000 -900 0 0 {name=l28 lab=CKN}
C {devices/lab_pin.sym} 2040 -870 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 2040 -900 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -660 0 0 {name=M7
L=0.5
W=2
nf=1
mult=16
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
T {tail: 16 x 50 uA} 230 -620 0 0 0.2 0.2 {}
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
