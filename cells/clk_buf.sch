v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML clock buffer} 200 -1080 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=CKIP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=CKIN}
C {devices/opin.sym} -400 -920 0 0 {name=p3 lab=CKOP}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=CKON}
C {devices/iopin.sym} -400 -840 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -900 0 0 {name=R1
L=0.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -930 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l2 lab=CKON}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l3 lab=VSS}
T {load: 200 ohm, 0.4 V at 2 mA} 230 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 460 -900 0 0 {name=R2
L=0.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -930 0 0 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} 460 -870 0 0 {name=l5 lab=CKOP}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -900 0 0 {name=M1
L=0.15
W=48
nf=8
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
C {devices/lab_pin.sym} 740 -930 0 0 {name=l7 lab=CKON}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l8 lab=CKIP}
C {devices/lab_pin.sym} 740 -870 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l10 lab=VSS}
T {input pair: gain 1.9} 750 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -900 0 0 {name=M2
L=0.15
W=48
nf=8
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
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l11 lab=CKOP}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l12 lab=CKIN}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -900 0 0 {name=M3
L=0.5
W=2
nf=1
mult=40
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -930 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l16 lab=IREF}
C {devices/lab_pin.sym} 1260 -870 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1260 -900 0 0 {name=l18 lab=VSS}
T {tail: 40 x 50 uA} 1270 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=M4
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
C {devices/lab_pin.sym} 1520 -930 0 0 {name=l19 lab=IREF}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l20 lab=IREF}
C {devices/lab_pin.sym} 1520 -870 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l22 lab=VSS}
T {bias diode, 50 uA} 1530 -860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 -900 0 0 {name=C1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 -930 0 0 {name=l23 lab=CKOP}
C {devices/lab_pin.sym} 1760 -870 0 0 {name=l24 lab=VSS}
T {estimated wire load} 1790 -860 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 -900 0 0 {name=C2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 -930 0 0 {name=l25 lab=CKON}
C {devices/lab_pin.sym} 2020 -870 0 0 {name=l26 lab=VSS}
T {estimated wire load} 2050 -860 0 0 0.2 0.2 {}
