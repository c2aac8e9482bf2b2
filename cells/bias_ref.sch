v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 -890 0 0 {name=p1 lab=IOUT[39:0]}
C {devices/iopin.sym} -200 -860 0 0 {name=p2 lab=VDDA}
C {devices/iopin.sym} -200 -830 0 0 {name=p3 lab=VSS}
T {reference voltage, 5/9 of VDDA} 40 -1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -1000 0 0 {name=RDIV1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -1030 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 100 -970 0 0 {name=l2 sig_type=std_logic lab=DT1}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -1000 0 0 {name=RDIV2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -1030 0 0 {name=l4 sig_type=std_logic lab=DT1}
C {devices/lab_pin.sym} 300 -970 0 0 {name=l5 sig_type=std_logic lab=DT2}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -1000 0 0 {name=RDIV3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -1030 0 0 {name=l7 sig_type=std_logic lab=DT2}
C {devices/lab_pin.sym} 500 -970 0 0 {name=l8 sig_type=std_logic lab=DT3}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -1000 0 0 {name=RDIV4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -1030 0 0 {name=l10 sig_type=std_logic lab=DT3}
C {devices/lab_pin.sym} 700 -970 0 0 {name=l11 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1000 0 0 {name=RDIV5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1030 0 0 {name=l13 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 900 -970 0 0 {name=l14 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1000 0 0 {name=RDIV6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -1030 0 0 {name=l16 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 1100 -970 0 0 {name=l17 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -1000 0 0 {name=RDIV7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -1030 0 0 {name=l19 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 1300 -970 0 0 {name=l20 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -1000 0 0 {name=RDIV8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1030 0 0 {name=l22 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 1500 -970 0 0 {name=l23 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -1000 0 0 {name=RDIV9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -1030 0 0 {name=l25 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 1700 -970 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {4 over 5 equal units of L = 20, about 10 uA} 100 -930 0 0 0.2 0.2 {}
T {current set by VREF over RREF} 40 -890 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MP1 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l28 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l29 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -830 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {mirror unit, same as the outputs} 60 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -800 0 0 {name=MPC1 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -770 0 1 {name=l32 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 340 -800 0 0 {name=l33 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -830 0 1 {name=l34 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 380 -800 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {cascode, same as the outputs} 320 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -800 0 0 {name=RREF L=19.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l36 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -800 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {same poly as the CML loads, 50 uA at 1.0 V} 580 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -800 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -830 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -770 0 0 {name=l40 sig_type=std_logic lab=PB}
T {about 1.8 pF, phase margin and supply tracking} 840 -750 0 0 0.2 0.2 {}
T {error amplifier} 40 -690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MI1 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l41 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l42 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {wide, input near 0.95 V at ss_cold} 60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -600 0 0 {name=MI2 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -630 0 1 {name=l45 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l46 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 -570 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {matched pair} 320 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=ML1 L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -570 0 1 {name=l49 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 600 -600 0 0 {name=l50 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 640 -600 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {same current density as the mirror, so OD sits at PB} 580 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=ML2 L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l53 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l54 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {drives the mirror gate} 840 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -600 0 0 {name=MT L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l58 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {about 40 uA, sized to slew PB at start-up} 1100 -550 0 0 0.2 0.2 {}
T {cascode bias} 40 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP2 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l61 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l62 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {copy of the reference current} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MPC2 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -370 0 1 {name=l65 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l66 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -430 0 1 {name=l67 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {cascode} 320 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=MN1 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l69 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l70 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {diode, Vov near 0.3 V} 580 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -400 0 0 {name=MN3 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l73 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l74 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {copy of the reference current} 840 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=MPCB L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l77 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l78 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1160 -430 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 -400 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {small W/L sets the mirror Vds} 1100 -350 0 0 0.2 0.2 {}
T {start-up} 40 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MSD L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l81 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l82 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {senses the delivered current} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MSDC L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l85 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l86 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l87 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {cascoded like the outputs} 320 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -200 0 0 {name=RSU L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -230 0 0 {name=lsu1 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 640 -170 0 0 {name=lsu2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 0 {name=lsu3 sig_type=std_logic lab=VSS}
T {2.5 x RREF: SU = 1.2 V at full current} 560 -150 0 0 0.2 0.2 {}
T {and 0.8 V (the trip) at 2/3 of it} 560 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MSI L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l93 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l94 sig_type=std_logic lab=SUN}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {while SUN is low, about 75 uA into NA (estimated): the tail} 840 -150 0 0 0.2 0.2 {}
T {and the cascode bias come up at once} 840 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -200 0 0 {name=MSB1P L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=lsu4 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=lsu5 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1160 -230 0 1 {name=lsu6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=lsu7 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MSB1N L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=lsu8 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=lsu9 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=lsu10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=lsu11 sig_type=std_logic lab=VSS}
T {SU inverted, minimum widths: drives two 4 um gates and one inverter;} 1100 -150 0 0 0.2 0.2 {}
T {the 1 um PMOS keeps its leak small at SU = 1.2 V} 1100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -200 0 0 {name=MSB2P L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -170 0 1 {name=lsu12 sig_type=std_logic lab=SUN}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=lsu13 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1680 -230 0 1 {name=lsu14 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=lsu15 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -200 0 0 {name=MSB2N L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -230 0 1 {name=lsu16 sig_type=std_logic lab=SUN}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=lsu17 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 1940 -170 0 1 {name=lsu18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 -200 0 1 {name=lsu19 sig_type=std_logic lab=VSS}
T {full-swing SU for MSI's gate, minimum size: one 1 x 1 um gate} 1620 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -200 0 0 {name=MSPD L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=lsu20 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2160 -200 0 0 {name=lsu21 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=lsu22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 -200 0 1 {name=lsu23 sig_type=std_logic lab=VSS}
T {pulls PB down until 2/3 of the current flows; weak (1/2), so that the loop} 2140 -150 0 0 0.2 0.2 {}
T {takes over before the outputs overshoot} 2140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -200 0 0 {name=MSPC L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -230 0 1 {name=lsu120 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=lsu121 sig_type=std_logic lab=SUB}
C {devices/lab_pin.sym} 2460 -170 0 1 {name=lsu122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 -200 0 1 {name=lsu123 sig_type=std_logic lab=VSS}
T {pulls the cascode gates down with it, so that current} 2400 -150 0 0 0.2 0.2 {}
T {flows and SU can trip while PB is still falling} 2400 -130 0 0 0.2 0.2 {}
T {weak (1/2) like MSPD} 2400 -110 0 0 0.2 0.2 {}
T {outputs, 50 uA each} 40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPO[39:0] L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l97 sig_type=std_logic lab=SO[39:0]}
C {devices/lab_pin.sym} 80 0 0 0 {name=l98 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 0 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {40 mirror units} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPCO[39:0] L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l101 sig_type=std_logic lab=IOUT[39:0]}
C {devices/lab_pin.sym} 340 0 0 0 {name=l102 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l103 sig_type=std_logic lab=SO[39:0]}
C {devices/lab_pin.sym} 380 0 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {40 cascodes} 320 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 200 0 0 {name=CWPB m=1 value=200f}
C {devices/lab_pin.sym} 100 170 0 0 {name=l105 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 230 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 200 0 0 {name=CWPC m=1 value=200f}
C {devices/lab_pin.sym} 360 170 0 0 {name=l107 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 360 230 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {estimated wire load} 320 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 200 0 0 {name=CWOUT[39:0] m=1 value=50f}
C {devices/lab_pin.sym} 620 170 0 0 {name=l109 sig_type=std_logic lab=IOUT[39:0]}
C {devices/lab_pin.sym} 620 230 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {estimated wire load} 580 250 0 0 0.2 0.2 {}
