tx_output power-up from rest: bias_ref, bias_dac, pre-drivers and tx_driver from a 5 ns ramp of every supply
* No operating point (uic): every node starts at 0 V. Each code bit is a kit buffer with its input on VDDD or VSS,
* at the lane's tt codes.
* bias_ref feeds both pre-drivers, the DAC, the data source stage and 25 receiver diodes, as in the lane.
.include $ROOT/spice/output_stage.sp
.param tstop=1u
.csparam tstop={tstop}

vdda VDDA 0 pwl(0 0 5n {vdd})
vddd VDDD 0 pwl(0 0 5n {vdd})
vdrv VDDDRV 0 pwl(0 0 5n {vdd})

* reference: 29 outputs in use, the rest parked on VDDA
xref VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA out28 out27 out26 out25 out24 out23 out22 out21 out20 out19 out18 out17 out16 out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0 VDDA 0 bias_ref
vmpdm out0 ipdm 0
vmpdp out1 ipdp 0
vmdac out2 idac 0
xload4 out4 out4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload5 out5 out5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload6 out6 out6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload7 out7 out7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload8 out8 out8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload9 out9 out9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload10 out10 out10 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload11 out11 out11 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload12 out12 out12 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload13 out13 out13 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload14 out14 out14 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload15 out15 out15 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload16 out16 out16 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload17 out17 out17 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload18 out18 out18 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload19 out19 out19 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload20 out20 out20 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload21 out21 out21 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload22 out22 out22 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload23 out23 out23 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload24 out24 out24 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload25 out25 out25 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload26 out26 out26 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload27 out27 out27 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload28 out28 out28 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1

* static data 1 on both streams from a CML stage on the bench's own 400 uA
xsd out3 out3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
xst st out3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=8
xsp sn VDDA st 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=1
xsn sp 0 st 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 m=1
xrsp sp VDDA 0 sky130_fd_pr__res_high_po_5p73 L=16.4 mult=1 m=1
xrsn sn VDDA 0 sky130_fd_pr__res_high_po_5p73 L=16.4 mult=1 m=1

* codes: amp 7, post 5, idle 0, rtrim 30, cal 82 (the lane's tt codes)
xbamp2 VDDD 0 0 VDDD VDDD amp2 sky130_fd_sc_hd__buf_1
xbamp1 VDDD 0 0 VDDD VDDD amp1 sky130_fd_sc_hd__buf_1
xbamp0 VDDD 0 0 VDDD VDDD amp0 sky130_fd_sc_hd__buf_1
xbpost3 0 0 0 VDDD VDDD post3 sky130_fd_sc_hd__buf_1
xbpost2 VDDD 0 0 VDDD VDDD post2 sky130_fd_sc_hd__buf_1
xbpost1 0 0 0 VDDD VDDD post1 sky130_fd_sc_hd__buf_1
xbpost0 VDDD 0 0 VDDD VDDD post0 sky130_fd_sc_hd__buf_1
xbidle 0 0 0 VDDD VDDD idle sky130_fd_sc_hd__buf_1
xbrtrim5 0 0 0 VDDD VDDD rtrim5 sky130_fd_sc_hd__buf_1
xbrtrim4 VDDD 0 0 VDDD VDDD rtrim4 sky130_fd_sc_hd__buf_1
xbrtrim3 VDDD 0 0 VDDD VDDD rtrim3 sky130_fd_sc_hd__buf_1
xbrtrim2 VDDD 0 0 VDDD VDDD rtrim2 sky130_fd_sc_hd__buf_1
xbrtrim1 VDDD 0 0 VDDD VDDD rtrim1 sky130_fd_sc_hd__buf_1
xbrtrim0 0 0 0 VDDD VDDD rtrim0 sky130_fd_sc_hd__buf_1
xbcal7 0 0 0 VDDD VDDD cal7 sky130_fd_sc_hd__buf_1
xbcal6 VDDD 0 0 VDDD VDDD cal6 sky130_fd_sc_hd__buf_1
xbcal5 0 0 0 VDDD VDDD cal5 sky130_fd_sc_hd__buf_1
xbcal4 VDDD 0 0 VDDD VDDD cal4 sky130_fd_sc_hd__buf_1
xbcal3 0 0 0 VDDD VDDD cal3 sky130_fd_sc_hd__buf_1
xbcal2 0 0 0 VDDD VDDD cal2 sky130_fd_sc_hd__buf_1
xbcal1 VDDD 0 0 VDDD VDDD cal1 sky130_fd_sc_hd__buf_1
xbcal0 0 0 0 VDDD VDDD cal0 sky130_fd_sc_hd__buf_1

xout sp sn sp sn amp2 amp1 amp0 post3 post2 post1 post0 idle rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 ipdm ipdp idac PADP PADN VDDA VDDD VDDDRV 0 tx_output

* pads into the channel's far-end termination, without the line
cpadp PADP 0 200f
cpadn PADN 0 200f
rfarp PADP tap 50
rfarn PADN tap 50
ctap tap 0 100p

.control
set num_threads=1
option klu
save i(vmdac) i(vmpdm) @m.xout.xdriver.xmfp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xout.xdriver.xmfn.msky130_fd_pr__nfet_01v8_lvt[id] xout.itail xout.ical xout.xdac.pb xout.xdac.pc xout.xdriver.pbias padp padn
tran 50p $&tstop 0 200p uic
let ifp = @m.xout.xdriver.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let ifn = @m.xout.xdriver.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
let iref = i(vmdac)
let tend = tstop
let tlate = 0.95 * tstop
meas tran ifpend avg ifp from=$&tlate to=$&tend
meas tran ifnend avg ifn from=$&tlate to=$&tend
meas tran irefend avg iref from=$&tlate to=$&tend
meas tran ifppeak max ifp
meas tran ifnpeak max ifn
meas tran irefpeak max iref

* last time either follower is more than 2 % from its final current
let offp = abs(ifp - ifpend) gt 0.02 * ifpend
let offn = abs(ifn - ifnend) gt 0.02 * ifnend
let t2 = vecmax(time * ((offp + offn) gt 0.5))
let x = 1e9 * t2
echo follower_settle_2pct_ns = $&x
let x = 1e3 * ifpend
echo follower_p_final_ma = $&x
let x = 1e3 * ifnend
echo follower_n_final_ma = $&x
let x = 1e3 * ifppeak
echo follower_p_peak_ma = $&x
let x = 1e3 * ifnpeak
echo follower_n_peak_ma = $&x
let x = 1e6 * irefend
echo bias_ref_out_final_ua = $&x
let x = 1e6 * irefpeak
echo bias_ref_out_peak_ua = $&x
let x = irefpeak / irefend
echo bias_ref_out_peak_ratio = $&x
let offr = abs(iref - irefend) gt 0.02 * irefend
let x = 1e9 * vecmax(time * offr)
echo bias_ref_settle_2pct_ns = $&x
wrdata powerup.txt ifp ifn iref v(xout.itail) v(xout.ical) v(xout.xdac.pb) v(xout.xdac.pc) v(xout.xdriver.pbias)
rusage cputime
.endc
.end
