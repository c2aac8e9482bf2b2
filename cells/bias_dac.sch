v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -610 0 0 {name=p201 lab=cal[7:0]}
C {devices/iopin.sym} -200 -580 0 0 {name=p202 lab=IREF}
C {devices/opin.sym} -200 -550 0 0 {name=p203 lab=ICAL}
C {devices/opin.sym} -200 -520 0 0 {name=p204 lab=ITAIL}
C {devices/iopin.sym} -200 -490 0 0 {name=p205 lab=VDDA}
C {devices/iopin.sym} -200 -460 0 0 {name=p206 lab=VDDD}
C {devices/iopin.sym} -200 -430 0 0 {name=p207 lab=VSS}
T {input mirror} 40 -690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MNI L=8 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode, takes 50 uA} 60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -600 0 0 {name=MNM L=8 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -630 0 1 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 -570 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1 to the PMOS master, long L for low Vds error} 320 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -600 0 0 {name=MNC L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l9 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 600 -600 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode bias branch, about 10 uA} 580 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=MPM L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=25 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l13 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {master, 25 large units of 2 uA} 840 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=MPMC L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=25 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l17 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l18 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l19 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {gate of the mirror taken here} 1100 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPCB L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l21 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l22 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {sets mirror Vds near 0.3 V} 1360 -550 0 0 0.2 0.2 {}
T {fine master, fed by sixteen large units} 40 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPF L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l25 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {sixteen large units, 32 uA: a fine step of 1 uA, and the fine gate line settles sixteen times faster than with one} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MPFC L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -370 0 1 {name=l29 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l30 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -430 0 1 {name=l31 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {cascodes of the sixteen units} 320 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=MNF1 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l33 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l34 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {diode, 8/4 for 32 uA: the copy's density} 580 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=MNF2 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l37 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l38 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {sinks 32 uA from the fine master} 840 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=MPFM L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l41 sig_type=std_logic lab=SFM}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l42 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 1160 -430 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 -400 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {32 small units, 1 uA each} 1100 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPFMC L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l45 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l46 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l47 sig_type=std_logic lab=SFM}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {cascodes of the 32 units} 1360 -350 0 0 0.2 0.2 {}
T {ITAIL, 100 uA} 40 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MPT L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=50 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l49 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {50 large units} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MPTC L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=50 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l53 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l54 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l55 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {ICAL base, 4 uA} 40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPB L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l57 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 0 0 0 {name=l58 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 0 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {2 large units} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPBC L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l61 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 340 0 0 0 {name=l62 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l63 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {code complements} 40 110 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 100 200 0 0 {name=XINV1[7:0] VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 200 0 0 {name=l65 sig_type=std_logic lab=cal[7:0]}
C {devices/lab_pin.sym} 140 200 0 1 {name=l66 sig_type=std_logic lab=calb[7:0]}
C {sky130_stdcells/inv_1.sym} 360 200 0 0 {name=XINV2[7:0] VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 320 200 0 0 {name=l67 sig_type=std_logic lab=calb[7:0]}
C {devices/lab_pin.sym} 400 200 0 1 {name=l68 sig_type=std_logic lab=calt[7:0]}
T {fine bits of 1 uA, coarse bits of 32 uA} 40 310 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPS0 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l69 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 80 400 0 0 {name=l70 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 120 370 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 400 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {1 small unit} 60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=MPSC0 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 1 {name=l73 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 340 400 0 0 {name=l74 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 370 0 1 {name=l75 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 380 400 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=MPON0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 430 0 1 {name=l77 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 600 400 0 0 {name=l78 sig_type=std_logic lab=calb[0]}
C {devices/lab_pin.sym} 640 370 0 1 {name=l79 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 640 400 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 580 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MPOFF0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 430 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 400 0 0 {name=l82 sig_type=std_logic lab=calt[0]}
C {devices/lab_pin.sym} 900 370 0 1 {name=l83 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 900 400 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {steer to VSS} 840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 400 0 0 {name=MPS1 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l85 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l86 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 1160 370 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {2 small units} 1100 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPSC1 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l89 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l90 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l91 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 400 0 0 {name=MPON1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l93 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1640 400 0 0 {name=l94 sig_type=std_logic lab=calb[1]}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l95 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 1620 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 400 0 0 {name=MPOFF1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l98 sig_type=std_logic lab=calt[1]}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l99 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {steer to VSS} 1880 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPS2 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 630 0 1 {name=l101 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 80 600 0 0 {name=l102 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 120 570 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 600 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {4 small units} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MPSC2 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 1 {name=l105 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 340 600 0 0 {name=l106 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 570 0 1 {name=l107 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 380 600 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=MPON2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 1 {name=l109 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 600 600 0 0 {name=l110 sig_type=std_logic lab=calb[2]}
C {devices/lab_pin.sym} 640 570 0 1 {name=l111 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 640 600 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 580 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MPOFF2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 600 0 0 {name=l114 sig_type=std_logic lab=calt[2]}
C {devices/lab_pin.sym} 900 570 0 1 {name=l115 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 900 600 0 1 {name=l116 sig_type=std_logic lab=VDDA}
T {steer to VSS} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 600 0 0 {name=MPS3 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l117 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l118 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {8 small units} 1100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPSC3 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l121 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l122 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l123 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 600 0 0 {name=MPON3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 630 0 1 {name=l125 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l126 sig_type=std_logic lab=calb[3]}
C {devices/lab_pin.sym} 1680 570 0 1 {name=l127 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1680 600 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 1620 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=MPOFF3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l130 sig_type=std_logic lab=calt[3]}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l131 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l132 sig_type=std_logic lab=VDDA}
T {steer to VSS} 1880 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MPS4 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=l133 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 80 800 0 0 {name=l134 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 120 770 0 1 {name=l135 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 800 0 1 {name=l136 sig_type=std_logic lab=VDDA}
T {16 small units} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=MPSC4 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 830 0 1 {name=l137 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 340 800 0 0 {name=l138 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 770 0 1 {name=l139 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 380 800 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MPON4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 830 0 1 {name=l141 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 600 800 0 0 {name=l142 sig_type=std_logic lab=calb[4]}
C {devices/lab_pin.sym} 640 770 0 1 {name=l143 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 640 800 0 1 {name=l144 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 580 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=MPOFF4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 830 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 800 0 0 {name=l146 sig_type=std_logic lab=calt[4]}
C {devices/lab_pin.sym} 900 770 0 1 {name=l147 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 900 800 0 1 {name=l148 sig_type=std_logic lab=VDDA}
T {steer to VSS} 840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 800 0 0 {name=MPS5 L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l149 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l150 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l151 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 800 0 1 {name=l152 sig_type=std_logic lab=VDDA}
T {32 small units} 1100 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPSC5 L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l153 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l154 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l155 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l156 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 800 0 0 {name=MPON5 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l157 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1640 800 0 0 {name=l158 sig_type=std_logic lab=calb[5]}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l159 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1680 800 0 1 {name=l160 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 1620 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 800 0 0 {name=MPOFF5 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l162 sig_type=std_logic lab=calt[5]}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l163 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l164 sig_type=std_logic lab=VDDA}
T {steer to VSS} 1880 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPS6 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l165 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l166 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 970 0 1 {name=l167 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l168 sig_type=std_logic lab=VDDA}
T {16 large units} 60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=MPSC6 L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l169 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l170 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 970 0 1 {name=l171 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l172 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MPON6 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l173 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l174 sig_type=std_logic lab=calb[6]}
C {devices/lab_pin.sym} 640 970 0 1 {name=l175 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l176 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 580 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1000 0 0 {name=MPOFF6 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l178 sig_type=std_logic lab=calt[6]}
C {devices/lab_pin.sym} 900 970 0 1 {name=l179 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l180 sig_type=std_logic lab=VDDA}
T {steer to VSS} 840 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1000 0 0 {name=MPS7 L=4 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1030 0 1 {name=l181 sig_type=std_logic lab=S7}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l182 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1160 970 0 1 {name=l183 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 1000 0 1 {name=l184 sig_type=std_logic lab=VDDA}
T {32 large units} 1100 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPSC7 L=0.5 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l185 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l186 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l187 sig_type=std_logic lab=S7}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l188 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1000 0 0 {name=MPON7 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1030 0 1 {name=l189 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1640 1000 0 0 {name=l190 sig_type=std_logic lab=calb[7]}
C {devices/lab_pin.sym} 1680 970 0 1 {name=l191 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1680 1000 0 1 {name=l192 sig_type=std_logic lab=VDDA}
T {steer to ICAL} 1620 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1000 0 0 {name=MPOFF7 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l194 sig_type=std_logic lab=calt[7]}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l195 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l196 sig_type=std_logic lab=VDDA}
T {steer to VSS} 1880 1050 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1200 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l197 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1200 0 0 {name=CW2 m=1 value=20f}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l199 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {estimated wire load} 320 1250 0 0 0.2 0.2 {}
T {start-up boost, released once the driver's ITAIL line carries two thirds of its current} 40 1310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MSR L=0.5 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l900 sig_type=std_logic lab=SUS}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l901 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l902 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1400 0 0 {name=l903 sig_type=std_logic lab=VSS}
T {two tail units of the driver, 12.5 uA with its line up} 60 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MSU1N L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l904 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l905 sig_type=std_logic lab=SUS}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l906 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l907 sig_type=std_logic lab=VSS}
T {SUS inverted, minimum width} 1360 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1400 0 0 {name=MSU1P L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1370 0 0 {name=l908 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l909 sig_type=std_logic lab=SUS}
C {devices/lab_pin.sym} 1160 1430 0 0 {name=l910 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l911 sig_type=std_logic lab=VDDA}
T {1 um long to keep its leak small with SUS low} 1100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1400 0 0 {name=MSPB L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1370 0 0 {name=l920 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2160 1400 0 0 {name=l921 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 2200 1430 0 0 {name=l922 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 1400 0 0 {name=l923 sig_type=std_logic lab=VSS}
T {pulls PB down, about 1 mA: every unit runs hot and charges the driver's ITAIL line} 2140 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1400 0 0 {name=MSPC L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1370 0 0 {name=l924 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l925 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 2460 1430 0 0 {name=l926 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 1400 0 0 {name=l927 sig_type=std_logic lab=VSS}
T {pulls the cascode gates down with PB} 2400 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=MSPF L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1370 0 0 {name=l928 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l929 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 2720 1430 0 0 {name=l930 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 1400 0 0 {name=l931 sig_type=std_logic lab=VSS}
T {pulls the fine master gate line down, 3 pF against its 32 uA} 2660 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1400 0 0 {name=RSS L=115 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l932 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l933 sig_type=std_logic lab=SUS}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l934 sig_type=std_logic lab=VSS}
T {120 kohm: SUS crosses the trip near 8 uA in MSR, a ratio of like resistors to IREF's} 580 1450 0 0 0.2 0.2 {}
T {boost gate: NOR of SUB and the timer, so the boost acts only in the first 100 ns or so after power-up} 40 1610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MSU2PA L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l1000 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l1001 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l1002 sig_type=std_logic lab=sun1}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l1003 sig_type=std_logic lab=VDDA}
T {NOR pull-up, drives the three pull-down gates} 60 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1700 0 0 {name=MSU2PB L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1670 0 0 {name=l1004 sig_type=std_logic lab=sun1}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l1005 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 380 1730 0 0 {name=l1006 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l1007 sig_type=std_logic lab=VDDA}
T {as MSU2PA} 320 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1700 0 0 {name=MSU2NA L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1670 0 0 {name=l1008 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 600 1700 0 0 {name=l1009 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 640 1730 0 0 {name=l1010 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1700 0 0 {name=l1011 sig_type=std_logic lab=VSS}
T {line up: boost off} 580 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1700 0 0 {name=MSU2NB L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l1012 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 860 1700 0 0 {name=l1013 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l1014 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1700 0 0 {name=l1015 sig_type=std_logic lab=VSS}
T {timer run out: boost off} 840 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 1700 0 0 {name=RTM L=144 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 1670 0 0 {name=l1016 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1140 1730 0 0 {name=l1017 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l1018 sig_type=std_logic lab=VSS}
T {150 kohm with CTM: tmr crosses the NOR trip about 90 ns after the ramp, and sits at VDDA in any operating point} 1100 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1700 0 0 {name=CTM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l1019 sig_type=std_logic lab=tmr}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l1020 sig_type=std_logic lab=VSS}
T {about 1 pF} 1360 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1700 0 0 {name=MSPI L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1670 0 0 {name=l1100 sig_type=std_logic lab=ICAL}
C {devices/lab_pin.sym} 1640 1700 0 0 {name=l1101 sig_type=std_logic lab=SUD}
C {devices/lab_pin.sym} 1680 1730 0 0 {name=l1102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l1103 sig_type=std_logic lab=VSS}
T {holds ICAL low during the boost: the driver's ICAL line charges twice as fast as its ITAIL line and would overshoot} 1620 1750 0 0 0.2 0.2 {}
