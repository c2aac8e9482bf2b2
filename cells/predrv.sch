v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -970 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -940 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -910 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -850 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -400 -820 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 -790 0 0 {name=p7 lab=VSS}
T {bias} -100 110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 290 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {50 uA} -40 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MT1 L=0.5 W=4 nf=1 mult=40 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l5 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 240 260 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 290 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 260 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2 mA} 220 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MT2 L=0.5 W=4 nf=1 mult=100 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l9 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 500 260 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 290 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {5 mA, sets the edge into 0.4 pF of switch gates} 480 305 0 0 0.15 0.15 {}
T {input stage: small pair, 0.6 V swing at VDDA} -100 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MI1P L=0.15 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l13 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 810 0 0 {name=l15 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {light load on the CML mux} -40 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MI1N L=0.15 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l17 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 240 780 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 810 0 0 {name=l19 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 280 780 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {as MI1P} 220 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 780 0 0 {name=R1P L=4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 750 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 810 0 0 {name=l22 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 500 780 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {300 ohm} 480 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 780 0 0 {name=R1N L=4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 750 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 810 0 0 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 760 780 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {as R1P} 740 825 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 780 0 0 {name=CWXP m=1 value=10f}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l27 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1040 810 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {estimated wire load} 1000 825 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 780 0 0 {name=CWXN m=1 value=10f}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {estimated wire load} 1260 825 0 0 0.15 0.15 {}
T {output stage: wide pair, levels shifted down by the common resistor} -100 1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MI2P L=0.15 W=48 nf=8 mult=1 ad=6.96 pd=50.32 as=8.7 ps=62.9 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l32 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l33 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {steers 5 mA fully with 0.4 V in} -40 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=MI2N L=0.15 W=48 nf=8 mult=1 ad=6.96 pd=50.32 as=8.7 ps=62.9 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l35 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l36 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 280 1330 0 0 {name=l37 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {as MI2P} 220 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1300 0 0 {name=RLP1 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l39 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l40 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {75 ohm as two in parallel, the kit resistor model ignores m} 480 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1300 0 0 {name=RLP2 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1270 0 0 {name=l42 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 780 1330 0 0 {name=l43 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as RLP1} 740 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 1300 0 0 {name=RLN1 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1270 0 0 {name=l45 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1040 1330 0 0 {name=l46 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {as RLP1} 1000 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 1300 0 0 {name=RLN2 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l48 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {as RLP1} 1260 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 1300 0 0 {name=RC1 L=2.35 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1270 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1560 1330 0 0 {name=l52 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {high level about VDDA - 0.5 so slice tails and switches share the headroom} 1520 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 1300 0 0 {name=RC2 L=2.35 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l54 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l55 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as RC1} 1780 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1300 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1270 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2080 1330 0 0 {name=l58 sig_type=std_logic lab=VC}
T {holds VC while the data switch} 2040 1345 0 0 0.15 0.15 {}
C {devices/capa.sym} 2340 1300 0 0 {name=CWP m=1 value=50f}
C {devices/lab_pin.sym} 2340 1270 0 0 {name=l59 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2340 1330 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {estimated wire load} 2300 1345 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1560 0 0 {name=CWN m=1 value=50f}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {estimated wire load} -40 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1560 0 0 {name=CT2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l63 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 260 1590 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {about 3 pF: the output pair's current dips at its own crossing, which lifts the crossing of MP and MN} 220 1605 0 0 0.15 0.15 {}
