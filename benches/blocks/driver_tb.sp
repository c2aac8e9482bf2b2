tx_driver block bench: two predrv from CML source stages, 200 fF pads, 51.8 ohm per side to a decoupled centre tap
* ITAIL, IREF and ICAL come from PMOS mirrors like bias_dac's outputs. The control block sets ITAIL to itail_set,
* IREF to 100 uA (two predrv) and ICAL to the value that puts the mean small-signal output resistance on 50 ohm.
.param ui=250p tr=40p
* far end as the driver bench has it at 10 MHz: 50 ohm and the lines' 1.8 ohm of DC resistance
.param rfar=51.8
* ITAIL from bias_dac at the calibrated code is 99.4, 82.0, 87.0 and 120.6 uA at tt, ss_hot, ss_cold, ff_cold
.param itail_set=100u
* rtrim_code 0 to 63 takes that code (zcal's) in place of the 265 ohm rule
.param rtrim_code=-1

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vdrv VDDDRV 0 {vdd}
Vddb VDDB 0 {vdd}

* static codes through 1 k from CMOS-level sources: amp 7, post 0, idle 0, rtrim set below
Ra2 amp2 ca2 1k
Ra1 amp1 ca1 1k
Ra0 amp0 ca0 1k
Rp3 post3 cp3 1k
Rp2 post2 cp2 1k
Rp1 post1 cp1 1k
Rp0 post0 cp0 1k
Rid idle cid 1k
Va2 ca2 0 {vdd}
Va1 ca1 0 {vdd}
Va0 ca0 0 {vdd}
Vp3 cp3 0 0
Vp2 cp2 0 0
Vp1 cp1 0 0
Vp0 cp0 0 0
Vid cid 0 0
Rt5 rt5 ct5 1k
Rt4 rt4 ct4 1k
Rt3 rt3 ct3 1k
Rt2 rt2 ct2 1k
Rt1 rt1 ct1 1k
Rt0 rt0 ct0 1k
Vt5 ct5 0 {vdd}
Vt4 ct4 0 0
Vt3 ct3 0 0
Vt2 ct2 0 0
Vt1 ct1 0 0
Vt0 ct0 0 0

* bias pins
Ibt pbt 0 dc 100u
XPBT pbt pbt VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOT ITAIL pbt VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Ibi pbi 0 dc 100u
XPBI pbi pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOI IREF pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Ibc pbc 0 dc 30u
XPBC pbc pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOC ICAL pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1

* data: 50 ohm sources with 40 ps edges into CML source stages, the post stream one UI late.
* The DC values give the static states, the PWL a run of six, isolated bits and short runs.
Vdp dp 0 dc {vdd} pwl(0p 0 1000p 0 1040p {vdd} 2500p {vdd} 2540p 0 4000p 0 4040p {vdd} 4250p {vdd} 4290p 0 4500p 0
+ 4540p {vdd} 4750p {vdd} 4790p 0 5000p 0 5040p {vdd} 5500p {vdd} 5540p 0 6000p 0 6040p {vdd} 6250p {vdd} 6290p 0)
Vdn dn 0 dc 0 pwl(0p {vdd} 1000p {vdd} 1040p 0 2500p 0 2540p {vdd} 4000p {vdd} 4040p 0 4250p 0 4290p {vdd} 4500p {vdd}
+ 4540p 0 4750p 0 4790p {vdd} 5000p {vdd} 5040p 0 5500p 0 5540p {vdd} 6000p {vdd} 6040p 0 6250p 0 6290p {vdd})
Vqp qp 0 dc {vdd} pwl(0p 0 1250p 0 1290p {vdd} 2750p {vdd} 2790p 0 4250p 0 4290p {vdd} 4500p {vdd} 4540p 0 4750p 0
+ 4790p {vdd} 5000p {vdd} 5040p 0 5250p 0 5290p {vdd} 5750p {vdd} 5790p 0 6250p 0 6290p {vdd} 6500p {vdd} 6540p 0)
Vqn qn 0 dc 0 pwl(0p {vdd} 1250p {vdd} 1290p 0 2750p 0 2790p {vdd} 4250p {vdd} 4290p 0 4500p 0 4540p {vdd} 4750p {vdd}
+ 4790p 0 5000p 0 5040p {vdd} 5250p {vdd} 5290p 0 5750p 0 5790p {vdd} 6250p {vdd} 6290p 0 6500p 0 6540p {vdd})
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

* pre-drivers (post inputs crossed so the tap subtracts) and the driver
XPM smp smn MP MN IREF VDDA 0 predrv
XPP sqn sqp PP PN IREF VDDA 0 predrv
XD MP MN PP PN amp2 amp1 amp0 post3 post2 post1 post0 idle rt5 rt4 rt3 rt2 rt1 rt0 ICAL ITAIL OUTP OUTN
+ VDDA VDDD VDDDRV 0 tx_driver

* pads and far-end load
Cpp OUTP 0 200f
Cpn OUTN 0 200f
Rlp OUTP CT {rfar}
Rln OUTN CT {rfar}
Cct CT 0 100n
Iacp 0 OUTP dc 0 ac 1
Iacn 0 OUTN dc 0 ac 0
.csparam vddc={vdd}
.csparam rfar={rfar}
.csparam itail_set={itail_set}
.csparam rtrim_code={rtrim_code}

.control
set num_threads=1
setplot const

* ITAIL to itail_set and IREF to 100 uA: two corrections of the bench currents
let it = itail_set
let ii = 100u
alter ibt dc = it
let k = 0
while k < 2
  op
  let ct = itail_set / @m.xpot.msky130_fd_pr__pfet_01v8[id]
  let ci = 100u / @m.xpoi.msky130_fd_pr__pfet_01v8[id]
  set ctv = "$&ct"
  set civ = "$&ci"
  setplot const
  destroy all
  let it = it * $ctv
  let ii = ii * $civ
  alter ibt dc = it
  alter ibi dc = ii
  let k = k + 1
end

* rtrim as production test sets it: at 25 C, the code whose gate-drive load is nearest 265 ohm, read at the
* top of GP with the data high, where only the bleed and leakage flow. The load rises with the code.
set tcorner = $temp
option temp=25
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
let code = 0
let best = 1e9
let step = 32
while step > 0.5
  let try = code + step
  if try < 64
    let b = try
    let i = 0
    while i < 6
      let bit = b - 2 * floor(b / 2)
      let b = floor(b / 2)
      if bit > 0.5
        alter vt$&i dc = vddc
      else
        alter vt$&i dc = 0
      end
      let i = i + 1
    end
    op
    let igp = @m.xd.xmblp.msky130_fd_pr__nfet_01v8[id]
    foreach g main p0 p1 p2 p3
      let igp = igp + @m.xd.xmwng{$g}.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypg{$g}.msky130_fd_pr__nfet_01v8[id]
    end
    foreach g p0 p1 p2 p3
      let igp = igp + @m.xd.xmxng{$g}.msky130_fd_pr__nfet_01v8[id]
    end
    let rl = (v(vdda) - v(xd.gp)) / igp
    set rlv = "$&rl"
    setplot const
    destroy all
    if $rlv < 265
      let code = try
    end
    if abs($rlv - 265) < best
      let best = abs($rlv - 265)
      let rtcode = try
      let rload = $rlv
    end
  end
  let step = floor(step / 2)
end
if rtrim_code > -0.5
  let rtcode = rtrim_code
end
let b = rtcode
let i = 0
while i < 6
  let bit = b - 2 * floor(b / 2)
  let b = floor(b / 2)
  if bit > 0.5
    alter vt$&i dc = vddc
  else
    alter vt$&i dc = 0
  end
  let i = i + 1
end
option temp=$tcorner

* calibration: ICAL for a mean small-signal output resistance of 50 ohm at amp 7, post 0, by secant steps
let x0 = 20u
let x1 = 40u
let r0 = 0
let k = 0
while k < 7
  if k = 0
    alter ibc dc = x0
  else
    alter ibc dc = x1
  end
  alter vdp dc = 0
  alter vdn dc = vddc
  alter vqp dc = 0
  alter vqn dc = vddc
  ac lin 1 10meg 10meg
  let r = 1 / (real(1 / v(outp)) - (1 - real(v(ct) / v(outp))) / rfar)
  set ra = "$&r"
  setplot const
  destroy all
  alter vdp dc = vddc
  alter vdn dc = 0
  alter vqp dc = vddc
  alter vqn dc = 0
  ac lin 1 10meg 10meg
  let r = 1 / (real(1 / v(outp)) - (1 - real(v(ct) / v(outp))) / rfar)
  set rb = "$&r"
  setplot const
  destroy all
  let rm = ($ra + $rb) / 2
  if k = 0
    let r0 = rm
  else
    let xn = x1 + (50 - rm) * (x1 - x0) / (rm - r0)
    let x0 = x1
    let r0 = rm
    let x1 = xn
    if x1 < 2u
      let x1 = 2u
    end
    if x1 > 150u
      let x1 = 150u
    end
  end
  let k = k + 1
end
let rcal = rm

* sensitivity: the mean output resistance with the bench ICAL 5 % higher
let x = x0 * 1.05
alter ibc dc = x
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - (1 - real(v(ct) / v(outp))) / rfar)
set ra = "$&r"
setplot const
destroy all
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - (1 - real(v(ct) / v(outp))) / rfar)
set rb = "$&r"
setplot const
destroy all
let rsens = ($ra + $rb) / 2
alter ibc dc = x0

* static states at the calibrated ICAL, amp 7, post 0: data 1 puts OUTP high
let mtail = 1
let mswl = 1
let msinkl = 1
let msinkh = 1
let mpsl = 1
let mpsh = 1
let mpcl = 1
let mpch = 1
foreach d 1 0
  if $d = 1
    alter vdp dc = vddc
    alter vdn dc = 0
    alter vqp dc = vddc
    alter vqn dc = 0
    set lo = n
    set hi = p
  else
    alter vdp dc = 0
    alter vdn dc = vddc
    alter vqp dc = 0
    alter vqn dc = vddc
    set lo = p
    set hi = n
  end
  alter @iacp[acmag] = 1
  alter @iacn[acmag] = 0
  ac lin 1 10meg 10meg
  let r = 1 / (real(1 / v(outp)) - (1 - real(v(ct) / v(outp))) / rfar)
  set rp$d = "$&r"
  setplot const
  destroy all
  alter @iacp[acmag] = 0
  alter @iacn[acmag] = 1
  ac lin 1 10meg 10meg
  let r = 1 / (real(1 / v(outn)) - (1 - real(v(ct) / v(outn))) / rfar)
  set rn$d = "$&r"
  setplot const
  destroy all
  alter @iacp[acmag] = 1
  alter @iacn[acmag] = 0
  op
  let x = 1e3 * @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
  set ifp$d = "$&x"
  let x = 1e3 * @m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
  set ifn$d = "$&x"
  let x = 2e3 * abs(v(outp) - v(outn))
  set sw$d = "$&x"
  let x = 2e3 * abs(v(xd.gp) - v(xd.gn))
  set gsw$d = "$&x"
  let x = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
  set ical$d = "$&x"
  let x = 1e6 * @m.xpot.msky130_fd_pr__pfet_01v8[id]
  set itl$d = "$&x"
  let x = -1e3 * i(vdda)
  set ia$d = "$&x"
  let x = -1e3 * i(vddd)
  set id$d = "$&x"
  let x = -1e3 * i(vdrv)
  set ir$d = "$&x"
  let x = v(outp)
  set vop$d = "$&x"
  let x = v(outn)
  set von$d = "$&x"
  let x = v(xd.gp)
  set vgp$d = "$&x"
  let x = v(xd.dm_main)
  set vdm$d = "$&x"
  let x = v(mp)
  set vmp$d = "$&x"
  let x = v(mn)
  set vmn$d = "$&x"
  let t = 1
  foreach g main p0 p1 p2 p3
    foreach u 7 3 6 12
      let y = @m.xd.xmt{$u}{$g}.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt{$u}{$g}.msky130_fd_pr__nfet_01v8[vdsat]
      if y < t
        let t = y
      end
    end
  end
  set mt = "$&t"
  if $d = 1
    let y = @m.xd.xmwpmain.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmwpmain.msky130_fd_pr__nfet_01v8[vdsat]
  else
    let y = @m.xd.xmwnmain.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmwnmain.msky130_fd_pr__nfet_01v8[vdsat]
  end
  set msw = "$&y"
  let y = @m.xd.xmsk{$lo}.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmsk{$lo}.msky130_fd_pr__nfet_01v8[vdsat]
  set msl = "$&y"
  let y = @m.xd.xmsk{$hi}.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmsk{$hi}.msky130_fd_pr__nfet_01v8[vdsat]
  set msh = "$&y"
  let y = abs(@m.xd.xmps{$lo}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmps{$lo}.msky130_fd_pr__pfet_01v8[vdsat])
  set mpl = "$&y"
  let y = abs(@m.xd.xmps{$hi}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmps{$hi}.msky130_fd_pr__pfet_01v8[vdsat])
  set mph = "$&y"
  let y = abs(@m.xd.xmpc{$lo}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmpc{$lo}.msky130_fd_pr__pfet_01v8[vdsat])
  set mcl = "$&y"
  let y = abs(@m.xd.xmpc{$hi}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmpc{$hi}.msky130_fd_pr__pfet_01v8[vdsat])
  set mch = "$&y"
  setplot const
  destroy all
  let mtail = min(mtail, $mt)
  let mswl = min(mswl, $msw)
  let msinkl = min(msinkl, $msl)
  let msinkh = min(msinkh, $msh)
  let mpsl = min(mpsl, $mpl)
  let mpsh = min(mpsh, $mph)
  let mpcl = min(mpcl, $mcl)
  let mpch = min(mpch, $mch)
end

echo rtrim_code = $&rtcode
echo gate_load_25c_ohm = $&rload
echo ical_ua = $ical1
echo itail_ua = $itl1
echo rout_mean_cal_ohm = $&rcal
echo rout_mean_ical_plus5pct_ohm = $&rsens
echo ifollow_p_high_ma = $ifp1
echo ifollow_p_low_ma = $ifp0
echo ifollow_n_high_ma = $ifn0
echo ifollow_n_low_ma = $ifn1
echo rout_p_high_ohm = $rp1
echo rout_p_low_ohm = $rp0
echo rout_n_high_ohm = $rn0
echo rout_n_low_ohm = $rn1
echo swing_static_mvppd = $sw1
echo gate_swing_static_mvppd = $gsw1
echo pad_high_v = $vop1
echo pad_low_v = $von1
echo gate_top_v = $vgp1
echo tail_node_v = $vdm1
echo predrv_high_v = $vmp1
echo predrv_low_v = $vmn1
let x = 1e3 * mtail
echo margin_tail_mv = $&x
let x = 1e3 * mswl
echo margin_switch_low_mv = $&x
let x = 1e3 * msinkl
echo margin_sink_low_mv = $&x
let x = 1e3 * msinkh
echo margin_sink_high_mv = $&x
let x = 1e3 * mpsl
echo margin_psource_low_mv = $&x
let x = 1e3 * mpsh
echo margin_psource_high_mv = $&x
let x = 1e3 * mpcl
echo margin_pcascode_low_mv = $&x
let x = 1e3 * mpch
echo margin_pcascode_high_mv = $&x
echo i_vdda_ma = $ia1
echo i_vddd_ma = $id1
echo i_vdddrv_ma = $ir1

* amp 0 and idle, data 1
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
op
let x = 2e3 * (v(outp) - v(outn))
echo swing_static_amp0_mvppd = $&x
let x = 1e3 * @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
echo ifollow_p_high_amp0_ma = $&x
let x = 1e3 * (v(outp) + v(outn)) / 2
echo pad_cm_amp0_mv = $&x
destroy all
alter vid dc = vddc
op
let x = 2e3 * (v(outp) - v(outn))
echo swing_static_idle_mvppd = $&x
let x = 1e3 * @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
echo ifollow_p_idle_ma = $&x
let x = 1e3 * (v(outp) + v(outn)) / 2
echo pad_cm_idle_mv = $&x
destroy all
alter vid dc = 0
alter va0 dc = vddc
alter va1 dc = vddc
alter va2 dc = vddc

* post 11, static: transition (main 1 after a 0) against steady (main 1 after a 1)
alter vp0 dc = vddc
alter vp1 dc = vddc
alter vp2 dc = 0
alter vp3 dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
op
let x = v(outp) - v(outn)
set vtr = "$&x"
destroy all
alter vqp dc = vddc
alter vqn dc = 0
op
let x = v(outp) - v(outn)
set vst = "$&x"
destroy all
let x = 20 * log10($vtr / $vst)
echo deemph_static_post11_db = $&x
let x = 2e3 * $vst
echo swing_static_post11_mvppd = $&x

* transients at 4 Gb/s, post 0 and post 11, from the data-0 state that the PWL sources start in
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
foreach p 0 11
  if $p = 0
    alter vp0 dc = 0
    alter vp1 dc = 0
    alter vp2 dc = 0
    alter vp3 dc = 0
  else
    alter vp0 dc = vddc
    alter vp1 dc = vddc
    alter vp2 dc = 0
    alter vp3 dc = vddc
  end
  tran 2p 7n
  let vd = v(outp) - v(outn)
  meas tran tx when vd=0 rise=1
  let t1 = tx + 125p
  let t2 = tx + 1375p
  let t3 = tx + 1625p
  let t4 = tx + 2875p
  let t5 = tx + 3125p
  let t6 = tx + 3375p
  meas tran vfirst1 find vd at=$&t1
  meas tran vlast1 find vd at=$&t2
  meas tran vfirst0 find vd at=$&t3
  meas tran vlast0 find vd at=$&t4
  meas tran viso1 find vd at=$&t5
  meas tran viso0 find vd at=$&t6
  meas tran ia avg i(vdda) from=$&tx to=$&t4
  meas tran ir avg i(vdrv) from=$&tx to=$&t4
  let x = 1e3 * (vlast1 - vlast0)
  echo swing_tran_mvppd_post$p = $&x
  let y = 1e3 * (vfirst1 - vfirst0)
  echo first_bit_tran_mvppd_post$p = $&y
  let z = 20 * log10(y / x)
  echo deemph_tran_db_post$p = $&z
  let z = 1e3 * (viso1 - viso0)
  echo isolated_bit_tran_mvppd_post$p = $&z
  let z = -1e3 * ia
  echo i_vdda_tran_ma_post$p = $&z
  let z = -1e3 * ir
  echo i_vdddrv_tran_ma_post$p = $&z
  destroy all
end
rusage cputime
.endc
.end
