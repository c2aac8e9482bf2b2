v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock receiver with duty trim} 200 -1080 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=CLKP}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=CLKN}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=dcc[5:0]}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=CKP}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=CKN}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=IREF}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -400 -720 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 -900 0 0 {name=RTP1
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -930 0 0 {name=l1 lab=CLKP}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l2 lab=centre}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l3 lab=VSS}
T {termination: 4 x 200 ohm = 50 ohm} 230 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 -900 0 0 {name=RTP2
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -930 0 0 {name=l4 lab=CLKP}
C {devices/lab_pin.sym} 460 -870 0 0 {name=l5 lab=centre}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 -900 0 0 {name=RTP3
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -930 0 0 {name=l7 lab=CLKP}
C {devices/lab_pin.sym} 720 -870 0 0 {name=l8 lab=centre}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 980 -900 0 0 {name=RTP4
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -930 0 0 {name=l10 lab=CLKP}
C {devices/lab_pin.sym} 980 -870 0 0 {name=l11 lab=centre}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1240 -900 0 0 {name=RTN1
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -930 0 0 {name=l13 lab=CLKN}
C {devices/lab_pin.sym} 1240 -870 0 0 {name=l14 lab=centre}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -900 0 0 {name=RTN2
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -930 0 0 {name=l16 lab=CLKN}
C {devices/lab_pin.sym} 1500 -870 0 0 {name=l17 lab=centre}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1760 -900 0 0 {name=RTN3
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 -930 0 0 {name=l19 lab=CLKN}
C {devices/lab_pin.sym} 1760 -870 0 0 {name=l20 lab=centre}
C {devices/lab_pin.sym} 1740 -900 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2020 -900 0 0 {name=RTN4
L=2.24
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 -930 0 0 {name=l22 lab=CLKN}
C {devices/lab_pin.sym} 2020 -870 0 0 {name=l23 lab=centre}
C {devices/lab_pin.sym} 2000 -900 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -660 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -690 0 0 {name=l25 lab=centre}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l26 lab=VSS}
T {centre tap decoupling, 2 x 1.8 pF} 230 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -660 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -690 0 0 {name=l27 lab=centre}
C {devices/lab_pin.sym} 460 -630 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 720 -660 0 0 {name=C3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l29 lab=CLKP}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l30 lab=VSS}
T {estimated wire load} 750 -620 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 -660 0 0 {name=C4
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 -690 0 0 {name=l31 lab=CLKN}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l32 lab=VSS}
T {estimated wire load} 1010 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 -660 0 0 {name=R1
L=0.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -690 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1240 -630 0 0 {name=l34 lab=slopen}
C {devices/lab_pin.sym} 1220 -660 0 0 {name=l35 lab=VSS}
T {load: 400 ohm, 0.4 V at 1 mA} 1270 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -660 0 0 {name=R2
L=0.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -690 0 0 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l37 lab=slopep}
C {devices/lab_pin.sym} 1480 -660 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -660 0 0 {name=M1
L=0.15
W=12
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
C {devices/lab_pin.sym} 1780 -690 0 0 {name=l39 lab=slopen}
C {devices/lab_pin.sym} 1740 -660 0 0 {name=l40 lab=CLKP}
C {devices/lab_pin.sym} 1780 -630 0 0 {name=l41 lab=tail1}
C {devices/lab_pin.sym} 1780 -660 0 0 {name=l42 lab=VSS}
T {input pair} 1790 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -660 0 0 {name=M2
L=0.15
W=12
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
C {devices/lab_pin.sym} 2040 -690 0 0 {name=l43 lab=slopep}
C {devices/lab_pin.sym} 2000 -660 0 0 {name=l44 lab=CLKN}
C {devices/lab_pin.sym} 2040 -630 0 0 {name=l45 lab=tail1}
C {devices/lab_pin.sym} 2040 -660 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=M3
L=0.5
W=2
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l47 lab=tail1}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l48 lab=IREF}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l50 lab=VSS}
T {tail: 1 mA} 230 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -420 0 0 {name=C5 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l51 lab=slopep}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l52 lab=VSS}
T {edge rate: sets the trim step} 490 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -420 0 0 {name=C6 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l53 lab=slopen}
C {devices/lab_pin.sym} 720 -390 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 -420 0 0 {name=R3
L=0.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l55 lab=VDDA}
C {devices/lab_pin.sym} 980 -390 0 0 {name=l56 lab=gainn}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l57 lab=VSS}
T {load: 400 ohm, 0.4 V at 1 mA} 1010 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 -420 0 0 {name=R4
L=0.53
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -450 0 0 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 1240 -390 0 0 {name=l59 lab=gainp}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -420 0 0 {name=M4
L=0.15
W=24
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
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l61 lab=gainn}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l62 lab=slopep}
C {devices/lab_pin.sym} 1520 -390 0 0 {name=l63 lab=tail2}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l64 lab=VSS}
T {gain stage: 1.9} 1530 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -420 0 0 {name=M5
L=0.15
W=24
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
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l65 lab=gainp}
C {devices/lab_pin.sym} 1740 -420 0 0 {name=l66 lab=slopen}
C {devices/lab_pin.sym} 1780 -390 0 0 {name=l67 lab=tail2}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -420 0 0 {name=M6
L=0.5
W=2
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -450 0 0 {name=l69 lab=tail2}
C {devices/lab_pin.sym} 2000 -420 0 0 {name=l70 lab=IREF}
C {devices/lab_pin.sym} 2040 -390 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2040 -420 0 0 {name=l72 lab=VSS}
T {tail: 1 mA} 2050 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -180 0 0 {name=R5
L=0.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -210 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l74 lab=CKN}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l75 lab=VSS}
T {load: 200 ohm, 0.4 V at 2 mA} 230 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 460 -180 0 0 {name=R6
L=0.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l76 lab=VDDA}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l77 lab=CKP}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -180 0 0 {name=M12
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
C {devices/lab_pin.sym} 740 -210 0 0 {name=l79 lab=CKN}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l80 lab=gainp}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l81 lab=tail3}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l82 lab=VSS}
T {output pair: drives two clk_buf} 750 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=M13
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
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l83 lab=CKP}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l84 lab=gainn}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l85 lab=tail3}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -180 0 0 {name=M14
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
C {devices/lab_pin.sym} 1260 -210 0 0 {name=l87 lab=tail3}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l88 lab=IREF}
C {devices/lab_pin.sym} 1260 -150 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l90 lab=VSS}
T {tail: 2 mA} 1270 -140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -180 0 0 {name=C7
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l91 lab=CKP}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l92 lab=VSS}
T {estimated wire load} 1530 -140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 -180 0 0 {name=C8
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 -210 0 0 {name=l93 lab=CKN}
C {devices/lab_pin.sym} 1760 -150 0 0 {name=l94 lab=VSS}
T {estimated wire load} 1790 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -180 0 0 {name=M7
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
C {devices/lab_pin.sym} 2040 -210 0 0 {name=l95 lab=IREF}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l96 lab=IREF}
C {devices/lab_pin.sym} 2040 -150 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2040 -180 0 0 {name=l98 lab=VSS}
T {bias diode, 50 uA} 2050 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M8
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l99 lab=dacref}
C {devices/lab_pin.sym} 180 60 0 0 {name=l100 lab=IREF}
C {devices/lab_pin.sym} 220 90 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 0 {name=l102 lab=VSS}
T {50 uA into the DAC reference} 230 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 60 0 0 {name=M9
L=0.5
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 90 0 0 {name=l103 lab=dacref}
C {devices/lab_pin.sym} 440 60 0 0 {name=l104 lab=dacref}
C {devices/lab_pin.sym} 480 30 0 0 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 480 60 0 0 {name=l106 lab=VDDA}
T {PMOS diode, folds the DAC reference, 4 units} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 60 0 0 {name=M10
L=0.5
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 90 0 0 {name=l107 lab=dacbias}
C {devices/lab_pin.sym} 700 60 0 0 {name=l108 lab=dacref}
C {devices/lab_pin.sym} 740 30 0 0 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 740 60 0 0 {name=l110 lab=VDDA}
T {5 units: 62.5 uA, for a 0.25 % trim step at ff_cold} 750 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=M11
L=1
W=1
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l111 lab=dacbias}
C {devices/lab_pin.sym} 960 60 0 0 {name=l112 lab=dacbias}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l114 lab=VSS}
T {7 units, 8.9 uA each} 1010 100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1240 60 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l115 lab=dcc[0]}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l116 lab=dccb0}
T {complement} 1270 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M20
L=0.15
W=1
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
C {devices/lab_pin.sym} 1520 30 0 0 {name=l117 lab=slopen}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l118 lab=dcc[0]}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l119 lab=dac0}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l120 lab=VSS}
T {steering pair} 1530 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 60 0 0 {name=M21
L=0.15
W=1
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
C {devices/lab_pin.sym} 1780 30 0 0 {name=l121 lab=slopep}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l122 lab=dccb0}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l123 lab=dac0}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 60 0 0 {name=M22
L=1
W=1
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
C {devices/lab_pin.sym} 2040 30 0 0 {name=l125 lab=dac0}
C {devices/lab_pin.sym} 2000 60 0 0 {name=l126 lab=dacbias}
C {devices/lab_pin.sym} 2040 90 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l128 lab=VSS}
T {1 units} 2050 100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 300 0 0 {name=l129 lab=dcc[1]}
C {devices/lab_pin.sym} 240 300 0 0 {name=l130 lab=dccb1}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M23
L=0.15
W=1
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
C {devices/lab_pin.sym} 480 270 0 0 {name=l131 lab=slopen}
C {devices/lab_pin.sym} 440 300 0 0 {name=l132 lab=dcc[1]}
C {devices/lab_pin.sym} 480 330 0 0 {name=l133 lab=dac1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M24
L=0.15
W=1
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
C {devices/lab_pin.sym} 740 270 0 0 {name=l135 lab=slopep}
C {devices/lab_pin.sym} 700 300 0 0 {name=l136 lab=dccb1}
C {devices/lab_pin.sym} 740 330 0 0 {name=l137 lab=dac1}
C {devices/lab_pin.sym} 740 300 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M25
L=1
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l139 lab=dac1}
C {devices/lab_pin.sym} 960 300 0 0 {name=l140 lab=dacbias}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l142 lab=VSS}
T {2 units} 1010 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1240 300 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l143 lab=dcc[2]}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l144 lab=dccb2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M26
L=0.15
W=1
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
C {devices/lab_pin.sym} 1520 270 0 0 {name=l145 lab=slopen}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l146 lab=dcc[2]}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l147 lab=dac2}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=M27
L=0.15
W=1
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
C {devices/lab_pin.sym} 1780 270 0 0 {name=l149 lab=slopep}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l150 lab=dccb2}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l151 lab=dac2}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 0 {name=M28
L=1
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l153 lab=dac2}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l154 lab=dacbias}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l156 lab=VSS}
T {4 units} 2050 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 540 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 540 0 0 {name=l157 lab=dcc[3]}
C {devices/lab_pin.sym} 240 540 0 0 {name=l158 lab=dccb3}
C {sky130_fd_pr/nfet_01v8.sym} 460 540 0 0 {name=M29
L=0.15
W=1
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
C {devices/lab_pin.sym} 480 510 0 0 {name=l159 lab=slopen}
C {devices/lab_pin.sym} 440 540 0 0 {name=l160 lab=dcc[3]}
C {devices/lab_pin.sym} 480 570 0 0 {name=l161 lab=dac3}
C {devices/lab_pin.sym} 480 540 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=M30
L=0.15
W=1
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
C {devices/lab_pin.sym} 740 510 0 0 {name=l163 lab=slopep}
C {devices/lab_pin.sym} 700 540 0 0 {name=l164 lab=dccb3}
C {devices/lab_pin.sym} 740 570 0 0 {name=l165 lab=dac3}
C {devices/lab_pin.sym} 740 540 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 540 0 0 {name=M31
L=1
W=1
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
C {devices/lab_pin.sym} 1000 510 0 0 {name=l167 lab=dac3}
C {devices/lab_pin.sym} 960 540 0 0 {name=l168 lab=dacbias}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l170 lab=VSS}
T {8 units} 1010 580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1240 540 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 540 0 0 {name=l171 lab=dcc[4]}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l172 lab=dccb4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 540 0 0 {name=M32
L=0.15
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
C {devices/lab_pin.sym} 1520 510 0 0 {name=l173 lab=slopen}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l174 lab=dcc[4]}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l175 lab=dac4}
C {devices/lab_pin.sym} 1520 540 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 540 0 0 {name=M33
L=0.15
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
C {devices/lab_pin.sym} 1780 510 0 0 {name=l177 lab=slopep}
C {devices/lab_pin.sym} 1740 540 0 0 {name=l178 lab=dccb4}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l179 lab=dac4}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 540 0 0 {name=M34
L=1
W=1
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
C {devices/lab_pin.sym} 2040 510 0 0 {name=l181 lab=dac4}
C {devices/lab_pin.sym} 2000 540 0 0 {name=l182 lab=dacbias}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2040 540 0 0 {name=l184 lab=VSS}
T {16 units} 2050 580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 780 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 780 0 0 {name=l185 lab=dcc[5]}
C {devices/lab_pin.sym} 240 780 0 0 {name=l186 lab=dccb5}
C {sky130_fd_pr/nfet_01v8.sym} 460 780 0 0 {name=M35
L=0.15
W=4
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
C {devices/lab_pin.sym} 480 750 0 0 {name=l187 lab=slopen}
C {devices/lab_pin.sym} 440 780 0 0 {name=l188 lab=dccb5}
C {devices/lab_pin.sym} 480 810 0 0 {name=l189 lab=dac5}
C {devices/lab_pin.sym} 480 780 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M36
L=0.15
W=4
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
C {devices/lab_pin.sym} 740 750 0 0 {name=l191 lab=slopep}
C {devices/lab_pin.sym} 700 780 0 0 {name=l192 lab=dcc[5]}
C {devices/lab_pin.sym} 740 810 0 0 {name=l193 lab=dac5}
C {devices/lab_pin.sym} 740 780 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 780 0 0 {name=M37
L=1
W=1
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l195 lab=dac5}
C {devices/lab_pin.sym} 960 780 0 0 {name=l196 lab=dacbias}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l198 lab=VSS}
T {32 units} 1010 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=M40
L=0.15
W=1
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
C {devices/lab_pin.sym} 1260 750 0 0 {name=l199 lab=slopep}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l200 lab=VDDA}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l201 lab=dacf}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l202 lab=VSS}
T {fixed unit: centres code 0} 1270 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=M41
L=1
W=1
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
C {devices/lab_pin.sym} 1520 750 0 0 {name=l203 lab=dacf}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l204 lab=dacbias}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l206 lab=VSS}
