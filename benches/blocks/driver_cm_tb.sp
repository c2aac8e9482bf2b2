tx_driver pad common mode under PRBS7 data at 4 Gb/s: the driver_tb.sp front end at a fixed calibration
* ical_set (the ICAL wanted) and rtrim come from driver_tb.sp at the same corner (tt defaults below;
* ss_hot: ical_set=42.89u rtrim=6, ss_cold: ical_set=24.00u rtrim=6, ff_cold: ical_set=16.86u rtrim=57)
.param ical_set=26.11u rtrim=30 amp=7 post=0
.csparam ical_set={ical_set}

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vdrv VDDDRV 0 {vdd}
Vddb VDDB 0 {vdd}

* static codes through 1 k from CMOS-level sources
Ra2 amp2 ca2 1k
Ra1 amp1 ca1 1k
Ra0 amp0 ca0 1k
Rp3 post3 cp3 1k
Rp2 post2 cp2 1k
Rp1 post1 cp1 1k
Rp0 post0 cp0 1k
Rid idle cid 1k
Va2 ca2 0 {vdd * (floor(amp / 4) - 2 * floor(amp / 8))}
Va1 ca1 0 {vdd * (floor(amp / 2) - 2 * floor(amp / 4))}
Va0 ca0 0 {vdd * (amp - 2 * floor(amp / 2))}
Vp3 cp3 0 {vdd * (floor(post / 8) - 2 * floor(post / 16))}
Vp2 cp2 0 {vdd * (floor(post / 4) - 2 * floor(post / 8))}
Vp1 cp1 0 {vdd * (floor(post / 2) - 2 * floor(post / 4))}
Vp0 cp0 0 {vdd * (post - 2 * floor(post / 2))}
Vid cid 0 0
Rt5 rt5 ct5 1k
Rt4 rt4 ct4 1k
Rt3 rt3 ct3 1k
Rt2 rt2 ct2 1k
Rt1 rt1 ct1 1k
Rt0 rt0 ct0 1k
Vt5 ct5 0 {vdd * (floor(rtrim / 32) - 2 * floor(rtrim / 64))}
Vt4 ct4 0 {vdd * (floor(rtrim / 16) - 2 * floor(rtrim / 32))}
Vt3 ct3 0 {vdd * (floor(rtrim / 8) - 2 * floor(rtrim / 16))}
Vt2 ct2 0 {vdd * (floor(rtrim / 4) - 2 * floor(rtrim / 8))}
Vt1 ct1 0 {vdd * (floor(rtrim / 2) - 2 * floor(rtrim / 4))}
Vt0 ct0 0 {vdd * (rtrim - 2 * floor(rtrim / 2))}

* bias pins, PMOS mirrors as in driver_tb.sp
Ibt pbt 0 dc 100u
XPBT pbt pbt VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOT ITAIL pbt VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Ibi pbi 0 dc 100u
XPBI pbi pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOI IREF pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Ibc pbc 0 dc {ical_set}
XPBC pbc pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOC ICAL pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1

* PRBS7 from its all-ones state after 1 ns of zeros, 50 ohm sources with 40 ps edges; post stream one UI late
Vdp dp 0 dc 0 pwl(0p 0 2500p 0 2540p {vdd} 2750p {vdd} 2790p 0 4000p 0 4040p {vdd} 4500p {vdd} 4540p 0 5500p 0
+ 5540p {vdd} 5750p {vdd} 5790p 0 6000p 0 6040p {vdd} 6250p {vdd} 6290p 0 7000p 0 7040p {vdd} 8000p {vdd} 8040p 0
+ 8500p 0 8540p {vdd} 8750p {vdd} 8790p 0 9500p 0 9540p {vdd} 9750p {vdd} 9790p 0 10000p 0 10040p {vdd} 10500p {vdd}
+ 10540p 0 11000p 0 11040p {vdd} 11750p {vdd} 11790p 0 12000p 0 12040p {vdd} 12250p {vdd} 12290p 0 12500p 0 12540p {vdd}
+ 12750p {vdd} 12790p 0)
Vdn dn 0 dc {vdd} pwl(0p {vdd} 2500p {vdd} 2540p 0 2750p 0 2790p {vdd} 4000p {vdd} 4040p 0 4500p 0 4540p {vdd} 5500p {vdd}
+ 5540p 0 5750p 0 5790p {vdd} 6000p {vdd} 6040p 0 6250p 0 6290p {vdd} 7000p {vdd} 7040p 0 8000p 0 8040p {vdd}
+ 8500p {vdd} 8540p 0 8750p 0 8790p {vdd} 9500p {vdd} 9540p 0 9750p 0 9790p {vdd} 10000p {vdd} 10040p 0 10500p 0
+ 10540p {vdd} 11000p {vdd} 11040p 0 11750p 0 11790p {vdd} 12000p {vdd} 12040p 0 12250p 0 12290p {vdd} 12500p {vdd}
+ 12540p 0 12750p 0 12790p {vdd})
Vqp qp 0 dc 0 pwl(0p 0 2750p 0 2790p {vdd} 3000p {vdd} 3040p 0 4250p 0 4290p {vdd} 4750p {vdd} 4790p 0 5750p 0
+ 5790p {vdd} 6000p {vdd} 6040p 0 6250p 0 6290p {vdd} 6500p {vdd} 6540p 0 7250p 0 7290p {vdd} 8250p {vdd} 8290p 0
+ 8750p 0 8790p {vdd} 9000p {vdd} 9040p 0 9750p 0 9790p {vdd} 10000p {vdd} 10040p 0 10250p 0 10290p {vdd} 10750p {vdd}
+ 10790p 0 11250p 0 11290p {vdd} 12000p {vdd} 12040p 0 12250p 0 12290p {vdd} 12500p {vdd} 12540p 0 12750p 0 12790p {vdd}
+ 13000p {vdd} 13040p 0)
Vqn qn 0 dc {vdd} pwl(0p {vdd} 2750p {vdd} 2790p 0 3000p 0 3040p {vdd} 4250p {vdd} 4290p 0 4750p 0 4790p {vdd} 5750p {vdd}
+ 5790p 0 6000p 0 6040p {vdd} 6250p {vdd} 6290p 0 6500p 0 6540p {vdd} 7250p {vdd} 7290p 0 8250p 0 8290p {vdd}
+ 8750p {vdd} 8790p 0 9000p 0 9040p {vdd} 9750p {vdd} 9790p 0 10000p 0 10040p {vdd} 10250p {vdd} 10290p 0 10750p 0
+ 10790p {vdd} 11250p {vdd} 11290p 0 12000p 0 12040p {vdd} 12250p {vdd} 12290p 0 12500p 0 12540p {vdd} 12750p {vdd}
+ 12790p 0 13000p 0 13040p {vdd})
Rdp dp gdp 50
Rdn dn gdn 50
Rqp qp gqp 50
Rqn qn gqn 50
XSMP smn gdp smt 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 mult=1 m=1
XSMN smp gdn smt 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 mult=1 m=1
XSMT smt IREF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=8 m=8
XRSMP smp VDDB 0 sky130_fd_pr__res_high_po_5p73 L=16.4 mult=1 m=1
XRSMN smn VDDB 0 sky130_fd_pr__res_high_po_5p73 L=16.4 mult=1 m=1
XSQP sqn gqp sqt 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 mult=1 m=1
XSQN sqp gqn sqt 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 mult=1 m=1
XSQT sqt IREF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=8 m=8
XRSQP sqp VDDB 0 sky130_fd_pr__res_high_po_5p73 L=16.4 mult=1 m=1
XRSQN sqn VDDB 0 sky130_fd_pr__res_high_po_5p73 L=16.4 mult=1 m=1

XPM smp smn MP MN IREF VDDA 0 predrv
XPP sqn sqp PP PN IREF VDDA 0 predrv
XD MP MN PP PN amp2 amp1 amp0 post3 post2 post1 post0 idle rt5 rt4 rt3 rt2 rt1 rt0 ICAL ITAIL OUTP OUTN
+ VDDA VDDD VDDDRV 0 tx_driver

* pads and far-end load
Cpp OUTP 0 200f
Cpn OUTN 0 200f
Rlp OUTP CT 50
Rln OUTN CT 50
Cct CT 0 100n

.control
set num_threads=1

* bench currents onto their targets: ITAIL and IREF 100 uA, ICAL as given
let it = 100u
let ii = 100u
let ic = ical_set
let k = 0
while k < 2
  op
  let ct = 100u / @m.xpot.msky130_fd_pr__pfet_01v8[id]
  let ci = 100u / @m.xpoi.msky130_fd_pr__pfet_01v8[id]
  let cc = ical_set / @m.xpoc.msky130_fd_pr__pfet_01v8[id]
  set ctv = "$&ct"
  set civ = "$&ci"
  set ccv = "$&cc"
  destroy all
  let it = it * $ctv
  let ii = ii * $civ
  let ic = ic * $ccv
  alter ibt dc = it
  alter ibi dc = ii
  alter ibc dc = ic
  let k = k + 1
end
op
let ical_ua = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
echo ical_ua = $&ical_ua
destroy all

save outp outn mp mn xd.gp xd.gn xd.dm_main xd.dm_gmain @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
* tight tolerances: the common mode is a few per cent of the swing
option reltol=1e-4
tran 2p 13.2n 0 4p
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let gcm = (v(xd.gp) + v(xd.gn)) / 2
let ifp = @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]

* window: 200 ps before the first edge to the end; the first edge rises after 2.5 ns of zeros
meas tran cmmax max cm from=2.3n to=13.2n
meas tran cmmin min cm from=2.3n to=13.2n
meas tran gcmmax max gcm from=2.3n to=13.2n
meas tran gcmmin min gcm from=2.3n to=13.2n
meas tran tailmax max v(xd.dm_main) from=2.3n to=13.2n
meas tran tailmin min v(xd.dm_main) from=2.3n to=13.2n
meas tran ifmax max ifp from=2.3n to=13.2n
meas tran ifmin min ifp from=2.3n to=13.2n
meas tran cmstatic avg cm from=2.2n to=2.45n
meas tran vlow avg vd from=2.35n to=2.45n
meas tran mpmn when v(mp)=v(mn) cross=1
meas tran vcross find v(mp) at=$&mpmn

* edges 10 to 90 % of the settled levels: the first rise, and the fall after four ones near 6.3 ns
let lo10 = 0.8 * vlow
let hi90 = -0.8 * vlow
meas tran tr10 when vd=$&lo10 rise=1
meas tran tr90 when vd=$&hi90 rise=1
meas tran tf90 when vd=$&hi90 fall=1 td=6.1n
meas tran tf10 when vd=$&lo10 fall=1 td=6.1n
meas tran tx when vd=0 rise=1

* inner eye at the bit centres, 125 ps after the crossing time of each bit
let eye = 10
let k = 0
while k < 42
  let tc = tx + 125p + 250p * k
  meas tran vc find vd at=$&tc
  if abs(vc) < eye
    let eye = abs(vc)
  end
  let k = k + 1
end

let x = 1e3 * (cmmax - cmmin)
echo pad_cm_pp_mv = $&x
let x = 1e3 * (cmmax - cmstatic)
echo pad_cm_above_static_mv = $&x
let x = 1e3 * (cmstatic - cmmin)
echo pad_cm_below_static_mv = $&x
let x = 1e3 * cmstatic
echo pad_cm_static_mv = $&x
let x = 1e3 * (gcmmax - gcmmin)
echo gate_cm_pp_mv = $&x
let x = 1e3 * (tailmax - tailmin)
echo tail_node_pp_mv = $&x
let x = 1e3 * (ifmax - ifmin)
echo follower_current_pp_ma = $&x
let x = -2e3 * vlow
echo settled_swing_mvppd = $&x
let x = 2e3 * eye
echo inner_eye_mvppd = $&x
let x = 1e12 * (tr90 - tr10)
echo rise_10_90_ps = $&x
let x = 1e12 * (tf10 - tf90)
echo fall_90_10_ps = $&x
echo switch_gate_cross_v = $&vcross
wrdata driver_cm.txt vd cm gcm v(xd.dm_main) v(mp) v(mn)
rusage cputime
.endc
.end
