v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 -490 0 0 {name=p66 lab=IOUT[39:0]}
C {devices/iopin.sym} -200 -460 0 0 {name=p67 lab=VDDA}
C {devices/iopin.sym} -200 -430 0 0 {name=p68 lab=VSS}
T {beta multiplier core} 40 -690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MP1 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l1 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {mirror unit, 50 uA} 60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -600 0 0 {name=MPC1 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -570 0 1 {name=l5 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l6 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -630 0 1 {name=l7 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {cascode} 320 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -600 0 0 {name=MN1 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l9 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 600 -600 0 0 {name=l10 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 640 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {diode, Vov near 0.3 V} 580 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=MP2 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l13 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -600 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=MPC2 L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l17 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l18 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l19 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {mirror gate taken from cascode drain} 1100 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MN2 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l21 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l22 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l23 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {K = 4} 1360 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -600 0 0 {name=RREF L=13.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1660 -630 0 0 {name=l25 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 1660 -570 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {sets 50 uA, I ~ 1/(kn R^2)} 1620 -550 0 0 0.2 0.2 {}
T {cascode bias} 40 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MN3 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l28 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l29 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {copy of core current} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MPCB L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -370 0 1 {name=l32 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l33 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -430 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {small W/L sets the mirror Vds} 320 -350 0 0 0.2 0.2 {}
T {start-up} 40 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MSD L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l36 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l37 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l39 sig_type=std_logic lab=VDDA}
T {senses the delivered current, about 25 uA} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MSDC L=0.5 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l40 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l41 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l42 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {cascoded like the outputs} 320 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MSL L=15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l44 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {weak pull-down, 2 to 6 uA} 580 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MSI L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l48 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l49 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {injects into NA while SU is low} 840 -150 0 0 0.2 0.2 {}
T {outputs, 50 uA each} 40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPO[39:0] L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l52 sig_type=std_logic lab=SO[39:0]}
C {devices/lab_pin.sym} 80 0 0 0 {name=l53 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 0 0 1 {name=l55 sig_type=std_logic lab=VDDA}
T {40 mirror units} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPCO[39:0] L=0.5 W=40 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l56 sig_type=std_logic lab=IOUT[39:0]}
C {devices/lab_pin.sym} 340 0 0 0 {name=l57 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l58 sig_type=std_logic lab=SO[39:0]}
C {devices/lab_pin.sym} 380 0 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {40 cascodes} 320 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 200 0 0 {name=CWPB m=1 value=200f}
C {devices/lab_pin.sym} 100 170 0 0 {name=l60 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 230 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 200 0 0 {name=CWPC m=1 value=200f}
C {devices/lab_pin.sym} 360 170 0 0 {name=l62 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 360 230 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {estimated wire load} 320 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 200 0 0 {name=CWOUT[39:0] m=1 value=50f}
C {devices/lab_pin.sym} 620 170 0 0 {name=l64 sig_type=std_logic lab=IOUT[39:0]}
C {devices/lab_pin.sym} 620 230 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {estimated wire load} 580 250 0 0 0.2 0.2 {}
