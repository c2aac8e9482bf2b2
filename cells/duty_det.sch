v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -670 0 0 {name=p273 lab=CKP}
C {devices/ipin.sym} -200 -640 0 0 {name=p274 lab=CKN}
C {devices/ipin.sym} -200 -610 0 0 {name=p275 lab=CHOP}
C {devices/ipin.sym} -200 -580 0 0 {name=p276 lab=CMPCLK}
C {devices/opin.sym} -200 -550 0 0 {name=p277 lab=DUTY_HI}
C {devices/iopin.sym} -200 -520 0 0 {name=p278 lab=IREF}
C {devices/iopin.sym} -200 -490 0 0 {name=p279 lab=VDDA}
C {devices/iopin.sym} -200 -460 0 0 {name=p280 lab=VDDD}
C {devices/iopin.sym} -200 -430 0 0 {name=p281 lab=VSS}
T {bias, 25 uA units} 40 -690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MNB0 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode, takes 50 uA} 60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -600 0 0 {name=MNT0 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -630 0 1 {name=l5 sig_type=std_logic lab=TAIL0}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 -570 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input stage tail, 300 uA into 2.5 kohm: fast X and Y edges} 320 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -600 0 0 {name=MNFX L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l9 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 600 -600 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {follower sink, 100 uA: FX falls with X} 580 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -600 0 0 {name=MNFY L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l13 sig_type=std_logic lab=FY}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -600 0 0 {name=MNTP L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l17 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {preamp tail, 50 uA} 1100 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MNT2 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l21 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {second stage tail, 25 uA} 1360 -550 0 0 0.2 0.2 {}
T {chopping input stage: pair A straight, pair B crossed} 40 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MNSA L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l25 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l26 sig_type=std_logic lab=CHOPB}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l27 sig_type=std_logic lab=TAIL0}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail to pair A when CHOP = 0, 8 um for 300 uA} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -400 0 0 {name=MNSB L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -430 0 1 {name=l29 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l30 sig_type=std_logic lab=CHOPT}
C {devices/lab_pin.sym} 380 -370 0 1 {name=l31 sig_type=std_logic lab=TAIL0}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=MNA1 L=0.3 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l34 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l35 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {8/0.3: area of 4/0.6 for the unchopped offset and the pin load, switches fully at 300 uA} 580 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=MNA2 L=0.3 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l38 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l39 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -400 0 0 {name=MNB1 L=0.3 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -430 0 1 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l42 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l43 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1160 -400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MNB2 L=0.3 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l45 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l46 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l47 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -400 0 0 {name=RX L=10.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -430 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1660 -370 0 0 {name=l50 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {2.5 kohm on 1.41 um poly, 0.75 V swing: 15 um2 so that RX-RY mismatch is 0.5 %} 1620 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 -400 0 0 {name=RY L=10.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l53 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {level shift and limit to full swing} 40 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNFX1 L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l56 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l57 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l58 sig_type=std_logic lab=FX}
T {followers in deep n-well, body on the source: no body effect at ss_cold; 16 um keeps Vgs low at 100 uA} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=MNFY1 L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l60 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l61 sig_type=std_logic lab=FY}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l62 sig_type=std_logic lab=FY}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MNIX1 L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l63 sig_type=std_logic lab=AX}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l64 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MPIX1 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l67 sig_type=std_logic lab=AX}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l68 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MNIY1 L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -230 0 1 {name=l71 sig_type=std_logic lab=AY}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l72 sig_type=std_logic lab=FY}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPIY1 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l75 sig_type=std_logic lab=AY}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l76 sig_type=std_logic lab=FY}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -200 0 0 {name=MNIX2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -230 0 1 {name=l79 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l80 sig_type=std_logic lab=AX}
C {devices/lab_pin.sym} 1680 -170 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=MPIX2 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -170 0 1 {name=l83 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=l84 sig_type=std_logic lab=AX}
C {devices/lab_pin.sym} 1940 -230 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1940 -200 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNIY2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l87 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 80 0 0 0 {name=l88 sig_type=std_logic lab=AY}
C {devices/lab_pin.sym} 120 30 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPIY2 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l91 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 0 0 0 {name=l92 sig_type=std_logic lab=AY}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {first inverters 8/3: four and three times the area of 2/1, trip kept low for FX at ss_cold} 580 -125 0 0 0.2 0.2 {}
T {second inverters 2/4: twice the area, full swing into the filter} 1620 -125 0 0 0.2 0.2 {}
T {low-pass filters} 40 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 200 0 0 {name=RFA L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l95 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 100 230 0 0 {name=l96 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 80 200 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {45 kohm} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=CFA model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l98 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 360 230 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {1.8 pF, tau 84 ns} 320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 200 0 0 {name=RFB L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l100 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 620 230 0 0 {name=l101 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 600 200 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 200 0 0 {name=CFB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 0 {name=l103 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 880 230 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {auto-zeroed preamplifier} 40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNP1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l105 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 80 400 0 0 {name=l106 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 120 430 0 1 {name=l107 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 120 400 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {FA in the compare phase} 60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MPP1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 1 {name=l109 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 340 400 0 0 {name=l110 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 380 370 0 1 {name=l111 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 380 400 0 1 {name=l112 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MNP2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 1 {name=l113 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 600 400 0 0 {name=l114 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 640 430 0 1 {name=l115 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 640 400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {FB on both inputs while zeroing} 580 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MPP2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 430 0 1 {name=l117 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 860 400 0 0 {name=l118 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 900 370 0 1 {name=l119 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 900 400 0 1 {name=l120 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MNPA1 L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 1 {name=l121 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l122 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l123 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {weak inversion, low Vgs} 1100 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNPA2 L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l125 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l126 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l127 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 400 0 0 {name=RO1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l129 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l130 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {20 kohm, gain about 6, settles in 5 ns} 1620 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 400 0 0 {name=RO2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l132 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l133 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=CC1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 570 0 0 {name=l135 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 100 630 0 0 {name=l136 sig_type=std_logic lab=LP}
T {offset storage, 200 fF} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 600 0 0 {name=CC2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 570 0 0 {name=l137 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 360 630 0 0 {name=l138 sig_type=std_logic lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 1 {name=l139 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 600 600 0 0 {name=l140 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 640 630 0 1 {name=l141 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 640 600 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 1 {name=l143 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 860 600 0 0 {name=l144 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 900 570 0 1 {name=l145 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 900 600 0 1 {name=l146 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l147 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l148 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l149 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l151 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l152 sig_type=std_logic lab=AZB}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l153 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l154 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1660 600 0 0 {name=RVR1 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l155 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l156 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {second stage input level, 0.6 VDDD} 1620 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 600 0 0 {name=RVR2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l158 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=CVR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 0 {name=l161 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 100 830 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {second stage, keeps latch kickback off the storage nodes} 40 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MNQ1 L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 1 {name=l163 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l164 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l165 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=MNQ2 L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 970 0 1 {name=l167 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l168 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l169 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1000 0 0 {name=RM1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 970 0 0 {name=l171 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l172 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {20 kohm} 580 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 1000 0 0 {name=RM2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 970 0 0 {name=l174 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 1030 0 0 {name=l175 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1000 0 0 {name=CM1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 970 0 0 {name=l177 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {100 fF, absorbs latch kickback} 1100 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CM2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l179 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {latch} 40 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MNL0 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l181 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l182 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=MNL1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l185 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l186 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l187 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=MNL2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1170 0 1 {name=l189 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l190 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l191 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=MNL3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l193 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l194 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l195 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1200 0 0 {name=MNL4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1170 0 1 {name=l197 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l198 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1160 1230 0 1 {name=l199 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1160 1200 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MPL3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l201 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l202 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l203 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l204 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1200 0 0 {name=MPL4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1230 0 1 {name=l205 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1640 1200 0 0 {name=l206 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1680 1170 0 1 {name=l207 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1680 1200 0 1 {name=l208 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=MPL5 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l209 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l210 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l211 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l212 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MPL6 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l213 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l214 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l215 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l216 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1400 0 0 {name=MPL7 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1430 0 1 {name=l217 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l218 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l219 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l220 sig_type=std_logic lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=MPL8 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l221 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l222 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l223 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l224 sig_type=std_logic lab=VDDD}
C {sky130_stdcells/inv_1.sym} 880 1400 0 0 {name=XQ1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l225 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l226 sig_type=std_logic lab=Q1B}
C {sky130_stdcells/inv_1.sym} 1140 1400 0 0 {name=XQ2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l227 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l228 sig_type=std_logic lab=Q2B}
C {sky130_stdcells/nor2_1.sym} 1400 1400 0 0 {name=XSR1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 1380 0 0 {name=l229 sig_type=std_logic lab=Q2B}
C {devices/lab_pin.sym} 1340 1420 0 0 {name=l230 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l231 sig_type=std_logic lab=QH}
C {sky130_stdcells/nor2_1.sym} 1660 1400 0 0 {name=XSR2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1600 1380 0 0 {name=l232 sig_type=std_logic lab=Q1B}
C {devices/lab_pin.sym} 1600 1420 0 0 {name=l233 sig_type=std_logic lab=QH}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l234 sig_type=std_logic lab=QB}
C {sky130_stdcells/buf_2.sym} 1920 1400 0 0 {name=XOUT VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l235 sig_type=std_logic lab=QH}
C {devices/lab_pin.sym} 1960 1400 0 1 {name=l236 sig_type=std_logic lab=DUTY_HI}
T {phases and complements} 40 1510 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_2.sym} 100 1600 0 0 {name=XCK VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1600 0 0 {name=l237 sig_type=std_logic lab=CMPCLK}
C {devices/lab_pin.sym} 140 1600 0 1 {name=l238 sig_type=std_logic lab=STROBE}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 360 1600 0 0 {name=XDLY1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l239 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 400 1600 0 1 {name=l240 sig_type=std_logic lab=DLY1}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 620 1600 0 0 {name=XDLY2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l241 sig_type=std_logic lab=DLY1}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l242 sig_type=std_logic lab=DLY2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 880 1600 0 0 {name=XDLY3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 1600 0 0 {name=l243 sig_type=std_logic lab=DLY2}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l244 sig_type=std_logic lab=DLY3}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1140 1600 0 0 {name=XDLY4 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l245 sig_type=std_logic lab=DLY3}
C {devices/lab_pin.sym} 1180 1600 0 1 {name=l246 sig_type=std_logic lab=DLY4}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1400 1600 0 0 {name=XDLY5 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l247 sig_type=std_logic lab=DLY4}
C {devices/lab_pin.sym} 1440 1600 0 1 {name=l248 sig_type=std_logic lab=DLY5}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1660 1600 0 0 {name=XDLY6 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l249 sig_type=std_logic lab=DLY5}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l250 sig_type=std_logic lab=AZ}
C {sky130_stdcells/inv_1.sym} 1920 1600 0 0 {name=XAZ VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l251 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 1960 1600 0 1 {name=l252 sig_type=std_logic lab=AZB}
C {sky130_stdcells/inv_1.sym} 100 1800 0 0 {name=XCH1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1800 0 0 {name=l253 sig_type=std_logic lab=CHOP}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l254 sig_type=std_logic lab=CHOPB}
C {sky130_stdcells/inv_1.sym} 360 1800 0 0 {name=XCH2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l255 sig_type=std_logic lab=CHOPB}
C {devices/lab_pin.sym} 400 1800 0 1 {name=l256 sig_type=std_logic lab=CHOPT}
C {devices/capa.sym} 100 2000 0 0 {name=CWP m=1 value=10f}
C {devices/lab_pin.sym} 100 1970 0 0 {name=l257 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 100 2030 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2000 0 0 {name=CWN m=1 value=10f}
C {devices/lab_pin.sym} 360 1970 0 0 {name=l259 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 360 2030 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {estimated wire load} 320 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 2000 0 0 {name=CWX m=1 value=2f}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l261 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {estimated wire load} 580 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 2000 0 0 {name=CWY m=1 value=2f}
C {devices/lab_pin.sym} 880 1970 0 0 {name=l263 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 880 2030 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {estimated wire load} 840 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 2000 0 0 {name=CWFX m=1 value=2f}
C {devices/lab_pin.sym} 1140 1970 0 0 {name=l265 sig_type=std_logic lab=FX}
C {devices/lab_pin.sym} 1140 2030 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {estimated wire load} 1100 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2000 0 0 {name=CWFY m=1 value=2f}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l267 sig_type=std_logic lab=FY}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {estimated wire load} 1360 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1660 2000 0 0 {name=CWA m=1 value=2f}
C {devices/lab_pin.sym} 1660 1970 0 0 {name=l269 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1660 2030 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {estimated wire load} 1620 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 2000 0 0 {name=CWB m=1 value=2f}
C {devices/lab_pin.sym} 1920 1970 0 0 {name=l271 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1920 2030 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {estimated wire load} 1880 2050 0 0 0.2 0.2 {}
