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
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MT2P L=0.5 W=4 nf=1 mult=100 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l201 sig_type=std_logic lab=tail2p}
C {devices/lab_pin.sym} 500 260 0 0 {name=l202 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 290 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {5 mA, one per output half} 480 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MT2N L=0.5 W=4 nf=1 mult=100 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l205 sig_type=std_logic lab=tail2n}
C {devices/lab_pin.sym} 760 260 0 0 {name=l206 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 800 290 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 260 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {as MT2P} 740 305 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/res_high_po_5p73.sym} 520 780 0 0 {name=R1PA L=4.53 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 750 0 0 {name=l209 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 520 810 0 0 {name=l210 sig_type=std_logic lab=xpt}
C {devices/lab_pin.sym} 500 780 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {400 ohm with R1PB: 0.8 V of swing, so each half still steers fully past its offset} 480 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 780 0 0 {name=R1PB L=0.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 750 0 0 {name=l212 sig_type=std_logic lab=xpt}
C {devices/lab_pin.sym} 780 810 0 0 {name=l213 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 760 780 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {tap at 85 % of the swing drives the other half's dump and sets its offset} 740 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 780 0 0 {name=R1NA L=4.53 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l215 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1040 810 0 0 {name=l216 sig_type=std_logic lab=xnt}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {as R1PA} 1000 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 780 0 0 {name=R1NB L=0.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l218 sig_type=std_logic lab=xnt}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l219 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {as R1PB} 1260 825 0 0 0.15 0.15 {}
C {devices/capa.sym} 1560 780 0 0 {name=CWXP m=1 value=10f}
C {devices/lab_pin.sym} 1560 750 0 0 {name=l221 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1560 810 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {estimated wire load} 1520 825 0 0 0.15 0.15 {}
C {devices/capa.sym} 1820 780 0 0 {name=CWXN m=1 value=10f}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l223 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {estimated wire load} 1780 825 0 0 0.15 0.15 {}
T {output stage: one half a side, each switching against a tap of the other side, so OUTP and OUTN cross high} -100 1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MI2P L=0.15 W=48 nf=8 mult=1 ad=6.96 pd=50.32 as=8.7 ps=62.9 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l225 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l226 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l227 sig_type=std_logic lab=tail2n}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {steers 5 mA fully with 0.4 V in} -40 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=MI2N L=0.15 W=48 nf=8 mult=1 ad=6.96 pd=50.32 as=8.7 ps=62.9 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l229 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l230 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 280 1330 0 0 {name=l231 sig_type=std_logic lab=tail2p}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {as MI2P} 220 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MDPC L=0.15 W=24 nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l233 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l234 sig_type=std_logic lab=xpt}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l235 sig_type=std_logic lab=tail2p}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {dump, half into VC: keeps the lift of VC at each edge small} 480 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=MDPA L=0.15 W=24 nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l237 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l238 sig_type=std_logic lab=xpt}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l239 sig_type=std_logic lab=tail2p}
C {devices/lab_pin.sym} 800 1300 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {dump, half into VD: VC lifts briefly at each edge, which keeps the edges fast} 740 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MDNC L=0.15 W=24 nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l241 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l242 sig_type=std_logic lab=xnt}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l243 sig_type=std_logic lab=tail2n}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {as MDPC} 1000 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MDNA L=0.15 W=24 nf=4 mult=1 ad=3.48 pd=25.16 as=5.22 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l245 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l246 sig_type=std_logic lab=xnt}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l247 sig_type=std_logic lab=tail2n}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {as MDPA} 1260 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1560 0 0 {name=RLP1 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l249 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l250 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l251 sig_type=std_logic lab=VSS}
T {75 ohm as two in parallel, the kit resistor model ignores m} -40 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 260 1560 0 0 {name=RLP2 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l252 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 260 1590 0 0 {name=l253 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {as RLP1} 220 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 1560 0 0 {name=RLN1 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l255 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 520 1590 0 0 {name=l256 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l257 sig_type=std_logic lab=VSS}
T {as RLP1} 480 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 1560 0 0 {name=RLN2 L=1.54 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1530 0 0 {name=l258 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 780 1590 0 0 {name=l259 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {as RLP1} 740 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1040 1560 0 0 {name=RC1 L=2.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l261 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1040 1590 0 0 {name=l262 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l263 sig_type=std_logic lab=VSS}
T {three in parallel for 7.5 mA at the density of the loads; length puts the high level about VDDA - 0.5} 1000 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 1560 0 0 {name=RC2 L=2.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l264 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 1590 0 0 {name=l265 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {as RC1} 1260 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1560 1560 0 0 {name=RC3 L=2.43 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1530 0 0 {name=l267 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1560 1590 0 0 {name=l268 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {as RC1} 1520 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1560 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l270 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l271 sig_type=std_logic lab=VC}
T {holds VC while the data switch} 1780 1605 0 0 0.15 0.15 {}
C {devices/capa.sym} 2080 1560 0 0 {name=CWP m=1 value=50f}
C {devices/lab_pin.sym} 2080 1530 0 0 {name=l272 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2080 1590 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {estimated wire load} 2040 1605 0 0 0.15 0.15 {}
C {devices/capa.sym} 2340 1560 0 0 {name=CWN m=1 value=50f}
C {devices/lab_pin.sym} 2340 1530 0 0 {name=l274 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2340 1590 0 0 {name=l275 sig_type=std_logic lab=VSS}
T {estimated wire load} 2300 1605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 1560 0 0 {name=RD L=2.35 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1530 0 0 {name=l301 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2600 1590 0 0 {name=l302 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 2580 1560 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {carries the dumps' other half; its drop matches VC, so both dump halves see the same drain voltage and split the current equally} 2560 1605 0 0 0.15 0.15 {}
