* ser_tree testbench: divider and 16:2 tree from a CML clock, kit flops in front, cmos2cml behind

.param vh={vdd} vl={vdd-0.4} tr=50p per=500p

* words, one a 250 MHz cycle from tword on: A5C3 0001 8000 1234 FFFF 5A3C EDCB 7FFE 0F0F
.param w0=0 w1=42435 w2=1 w3=32768 w4=4660 w5=65535 w6=23100 w7=60875 w8=32766 w9=3855
.param tword=6.3n tcycle=4n tedge=100p
.func bit(w,i) {floor(w/pwr(2,i)) - 2*floor(w/pwr(2,i+1))}

* one word bit: PWL through 1 kohm, changing mid-way between CK250 rising edges
.subckt bitsrc out i=0
vs s 0 pwl(0 {vdd*bit(w0,i)} {tword} {vdd*bit(w0,i)} {tword+tedge} {vdd*bit(w1,i)}
+ {tword+tcycle} {vdd*bit(w1,i)} {tword+tcycle+tedge} {vdd*bit(w2,i)}
+ {tword+2*tcycle} {vdd*bit(w2,i)} {tword+2*tcycle+tedge} {vdd*bit(w3,i)}
+ {tword+3*tcycle} {vdd*bit(w3,i)} {tword+3*tcycle+tedge} {vdd*bit(w4,i)}
+ {tword+4*tcycle} {vdd*bit(w4,i)} {tword+4*tcycle+tedge} {vdd*bit(w5,i)}
+ {tword+5*tcycle} {vdd*bit(w5,i)} {tword+5*tcycle+tedge} {vdd*bit(w6,i)}
+ {tword+6*tcycle} {vdd*bit(w6,i)} {tword+6*tcycle+tedge} {vdd*bit(w7,i)}
+ {tword+7*tcycle} {vdd*bit(w7,i)} {tword+7*tcycle+tedge} {vdd*bit(w8,i)}
+ {tword+8*tcycle} {vdd*bit(w8,i)} {tword+8*tcycle+tedge} {vdd*bit(w9,i)})
rs s out 1k
.ends bitsrc

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias_ref stand-in: 50 uA per IREF pin through PMOS mirrors
ibias bref 0 50u
xpb0 bref bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 iref1 bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 iref2 bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb3 iref3 bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2 GHz CML clock, 0.4 V per side from VDDA, 1 kohm source like a CML load resistor
vckp ckps 0 pulse({vh} {vl} 0.1n {tr} {tr} {per/2-tr} {per})
vckn ckns 0 pulse({vl} {vh} 0.1n {tr} {tr} {per/2-tr} {per})
rckp ckps ckp 1k
rckn ckns ckn 1k

* reset from logic
vrst rsts 0 pwl(0 0 3.1n 0 3.15n {vdd})
rrst rsts rstp 1k
xrst1 rstp 0 0 vddd vddd rstn sky130_fd_sc_hd__inv_2
xrst2 rstn 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2

* current sensing per block
vsc2ca vdda vdda_c2c 0
vsclk vddd vddd_clk 0
vstree vddd vddd_tree 0
vsc2la vdda vdda_c2l 0
vsc2ld vddd vddd_c2l 0

* clock path
xc2c ckp ckn ck2g iref1 vdda_c2c vddd_clk 0 cml2cmos
xdiv ck2g rstb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b vddd_clk 0 clk_div
* phase_det clock input stand-in and estimated wire load
xpd ck1g 0 0 vddd vddd pdck sky130_fd_sc_hd__inv_4
cpd ck1g 0 5f
cpdck pdck 0 5f

* word bits and the flops that launch them on CK250
xs0 p0 bitsrc i=0
xs1 p1 bitsrc i=1
xs2 p2 bitsrc i=2
xs3 p3 bitsrc i=3
xs4 p4 bitsrc i=4
xs5 p5 bitsrc i=5
xs6 p6 bitsrc i=6
xs7 p7 bitsrc i=7
xs8 p8 bitsrc i=8
xs9 p9 bitsrc i=9
xs10 p10 bitsrc i=10
xs11 p11 bitsrc i=11
xs12 p12 bitsrc i=12
xs13 p13 bitsrc i=13
xs14 p14 bitsrc i=14
xs15 p15 bitsrc i=15
xf0 ck250 p0 0 0 vddd vddd d0 sky130_fd_sc_hd__dfxtp_1
xf1 ck250 p1 0 0 vddd vddd d1 sky130_fd_sc_hd__dfxtp_1
xf2 ck250 p2 0 0 vddd vddd d2 sky130_fd_sc_hd__dfxtp_1
xf3 ck250 p3 0 0 vddd vddd d3 sky130_fd_sc_hd__dfxtp_1
xf4 ck250 p4 0 0 vddd vddd d4 sky130_fd_sc_hd__dfxtp_1
xf5 ck250 p5 0 0 vddd vddd d5 sky130_fd_sc_hd__dfxtp_1
xf6 ck250 p6 0 0 vddd vddd d6 sky130_fd_sc_hd__dfxtp_1
xf7 ck250 p7 0 0 vddd vddd d7 sky130_fd_sc_hd__dfxtp_1
xf8 ck250 p8 0 0 vddd vddd d8 sky130_fd_sc_hd__dfxtp_1
xf9 ck250 p9 0 0 vddd vddd d9 sky130_fd_sc_hd__dfxtp_1
xf10 ck250 p10 0 0 vddd vddd d10 sky130_fd_sc_hd__dfxtp_1
xf11 ck250 p11 0 0 vddd vddd d11 sky130_fd_sc_hd__dfxtp_1
xf12 ck250 p12 0 0 vddd vddd d12 sky130_fd_sc_hd__dfxtp_1
xf13 ck250 p13 0 0 vddd vddd d13 sky130_fd_sc_hd__dfxtp_1
xf14 ck250 p14 0 0 vddd vddd d14 sky130_fd_sc_hd__dfxtp_1
xf15 ck250 p15 0 0 vddd vddd d15 sky130_fd_sc_hd__dfxtp_1

xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g ck1gb ck500 ck500b ck250 ck250b even odd vddd_tree 0
+ ser_tree

* next stages: cmos2cml, each loaded by a CML latch input stand-in (2/0.15 pair, 200 uA tail)
xce even evp evn iref2 vdda_c2l vddd_c2l 0 cmos2cml
xco odd odp odn iref3 vdda_c2l vddd_c2l 0 cmos2cml
iload 0 lref 50u
xld lref lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlte ltaile lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlep lea evp ltaile 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlen leb evn ltaile 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlto ltailo lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlop loa odp ltailo 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlon lob odn ltailo 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rlea vdda lea 2k
rleb vdda leb 2k
rloa vdda loa 2k
rlob vdda lob 2k

.include $ROOT/spice/divider.sp
.include $ROOT/spice/tree.sp

.control
set num_threads=1
option klu
tran 2p 48n
wrdata tree_waves.txt v(vddd) v(ck1g) v(ck1gb) v(ck500) v(ck500b) v(ck250) v(ck250b) v(even) v(odd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(xtree.s500_0) v(xtree.s500_1) v(xtree.s500_2) v(xtree.s500_3) v(xtree.s500_4) v(xtree.s500_5) v(xtree.s500_6) v(xtree.s500_7) v(xtree.s1g_0) v(xtree.s1g_1) v(xtree.s1g_2) v(xtree.s1g_3)

* word changes must sit well away from the CK250 rising edge that loads the flops
let hv = 0.5*mean(v(vddd))
meas tran tload when v(ck250)=hv rise=1 from=6.3n
let word_change_to_ck250_ps = 1e12*(tload - 6.3e-9)
print word_change_to_ck250_ps

* CML copies of EVEN and ODD at the cmos2cml outputs
let even_cml = v(evp) - v(evn)
let odd_cml = v(odp) - v(odn)
meas tran even_cml_pp pp even_cml from=10n to=44n
meas tran odd_cml_pp pp odd_cml from=10n to=44n

* supply currents while the tree carries the words
meas tran iclk avg i(vsclk) from=10n to=42n
meas tran itree avg i(vstree) from=10n to=42n
meas tran ic2ld avg i(vsc2ld) from=10n to=42n
meas tran ic2ca avg i(vsc2ca) from=10n to=42n
meas tran ic2la avg i(vsc2la) from=10n to=42n
let clock_path_vddd_ua = 1e6*iclk
let tree_vddd_ua = 1e6*itree
let cmos2cml_pair_vddd_ua = 1e6*ic2ld
let cml2cmos_vdda_ua = 1e6*ic2ca
let cmos2cml_pair_vdda_ua = 1e6*ic2la
print clock_path_vddd_ua tree_vddd_ua cmos2cml_pair_vddd_ua cml2cmos_vdda_ua cmos2cml_pair_vdda_ua

* decode and margins
shell python3 $ROOT/benches/blocks/tree_decode.py tree_waves.txt deck.sp 6

* simulation CPU time
rusage time
.endc
.end
