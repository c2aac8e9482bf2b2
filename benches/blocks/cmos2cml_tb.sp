* cmos2cml testbench: 2 Gb/s CMOS stream into a CML latch input

.param vh={vdd} vl=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias_ref stand-in: 50 uA through a PMOS mirror into IREF
ibias bref 0 50u
xpb0 bref bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 iref bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 40 bits of PRBS7 at 2 Gb/s, shaped by two kit inverters like the tree's output stage
vpat pat 0 pwl(0 {vl} 1.5n {vl} 1.56n {vh} 2n {vh} 2.06n {vl} 2.5n {vl} 2.56n {vh} 3.5n {vh} 3.56n {vl}
+ 4.5n {vl} 4.56n {vh} 6n {vh} 6.06n {vl} 6.5n {vl} 6.56n {vh} 7n {vh} 7.06n {vl} 7.5n {vl} 7.56n {vh}
+ 8n {vh} 8.06n {vl} 9n {vl} 9.06n {vh} 11.5n {vh} 11.56n {vl} 12n {vl} 12.06n {vh} 12.5n {vh} 12.56n {vl}
+ 14.5n {vl} 14.56n {vh} 16n {vh} 16.06n {vl} 17.5n {vl} 17.56n {vh} 18n {vh} 18.06n {vl} 19n {vl}
+ 19.06n {vh} 19.5n {vh} 19.56n {vl} 20.5n {vl} 20.56n {vh})
rpat pat pat1 1k
xdrv1 pat1 0 0 vddd vddd datab sky130_fd_sc_hd__inv_2
xdrv2 datab 0 0 vddd vddd d sky130_fd_sc_hd__inv_2

vsensa vdda vdda_dut 0
vsensd vddd vddd_dut 0
xdut d qp qn iref vdda_dut vddd_dut 0 cmos2cml

* next stage stand-in: CML latch input pair, 2/0.15 per side, 200 uA tail
iload 0 lref 50u
xld lref lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt ltail lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp lon qp ltail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln lop qn ltail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rlp vdda lop 2k
rln vdda lon 2k

.control
set num_threads=1
option klu
tran 1p 21n
let hv = 0.5*mean(v(vddd))
let vd = v(qp) - v(qn)

* delay from D to the output crossing over every transition of the pattern
let k = 1
let dmin = 1
let dmax = -1
repeat 21
  meas tran td when v(d)=hv cross=$&k
  meas tran tq when vd=0 cross=$&k
  let dt = tq - td
  if dt < dmin
    let dmin = dt
  end
  if dt > dmax
    let dmax = dt
  end
  let k = k + 1
end
let delay_min_ps = 1e12*dmin
let delay_max_ps = 1e12*dmax
let ddj_ps = 1e12*(dmax - dmin)

* levels, late in a run of five ones and a run of four zeros
meas tran qp_hi avg v(qp) from=10.5n to=11.5n
meas tran qp_lo avg v(qp) from=13.5n to=14.5n
meas tran qn_hi avg v(qn) from=13.5n to=14.5n
meas tran qn_lo avg v(qn) from=10.5n to=11.5n
let swing_mv = 1000*(qp_hi - qp_lo + qn_hi - qn_lo)/2
let cm_below_vdda_mv = 1000*(mean(v(vdda)) - (qp_hi + qp_lo + qn_hi + qn_lo)/4)

* edges of the differential output, 20 to 80 %
let v80 = 0.6e-3*swing_mv
let v20 = -v80
meas tran swing_pp pp vd from=2n to=20n
let overshoot_mv = 500*swing_pp - swing_mv
meas tran t20r when vd=v20 rise=3
meas tran t80r when vd=v80 rise=3
meas tran t80f when vd=v80 fall=3
meas tran t20f when vd=v20 fall=3
let rise_ps = 1e12*(t80r - t20r)
let fall_ps = 1e12*(t20f - t80f)

* supply currents of the cell alone
meas tran idda avg i(vsensa) from=2n to=20n
meas tran iddd avg i(vsensd) from=2n to=20n
let idda_ua = 1e6*idda
let iddd_ua = 1e6*iddd

* results
print swing_mv cm_below_vdda_mv overshoot_mv rise_ps fall_ps delay_min_ps delay_max_ps ddj_ps idda_ua iddd_ua

* simulation CPU time
rusage time
.endc
.end
