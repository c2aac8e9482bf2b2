v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -460 0 0 {name=p8 lab=RAIL}
C {devices/iopin.sym} -200 -430 0 0 {name=p9 lab=VSS}
T {main bank, 10 pF} 40 -690 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=CMAIN model=cap_mim_m3_1 W=30 L=27.5 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l1 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {6 x 1.67 pF} 60 -550 0 0 0.2 0.2 {}
T {damping branch, 24 ohm and 20 pF} 40 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 -400 0 0 {name=RDAMP[14:0] L=5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l3 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l4 sig_type=std_logic lab=DAMP}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {15 x 356 ohm in parallel, 23.7 ohm} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -400 0 0 {name=CDAMP model=cap_mim_m3_1 W=30 L=27.5 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l6 sig_type=std_logic lab=DAMP}
C {devices/lab_pin.sym} 360 -370 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {twice the main bank} 320 -350 0 0 0.2 0.2 {}
