tx_driver block bench: two predrv, CML source stages, 50 ohm per side to a decoupled centre tap
* Bias stands in for bias_ref and bias_dac: each pin gets a PMOS mirror fed from a resistor to VDDB,
* and the control block tunes the resistors to 100 uA (ITAIL), 100 uA (IREF, two predrv) and to the
* ICAL that puts the mean small-signal output resistance at 50 ohm.
.param ui=250p tr=40p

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
Va2 ca2 0 {vdd}
Va1 ca1 0 {vdd}
Va0 ca0 0 {vdd}
Vp3 cp3 0 0
Vp2 cp2 0 0
Vp1 cp1 0 0
Vp0 cp0 0 0
Vid cid 0 0
* rtrim = 31 (0 % trim)
Vt5 rt5 0 0
Vt4 rt4 0 {vdd}
Vt3 rt3 0 {vdd}
Vt2 rt2 0 {vdd}
Vt1 rt1 0 {vdd}
Vt0 rt0 0 {vdd}

* bias references
Rbt VDDB nbt 10k
XNBT nbt nbt 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XNMT pbt nbt 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XPBT pbt pbt VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOT ITAIL pbt VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Rbi VDDB nbi 10k
XNBI nbi nbi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XNMI pbi nbi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XPBI pbi pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOI IREF pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Rbc VDDB nbc 30k
XNBC nbc nbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XNMC pbc nbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XPBC pbc pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOC ICAL pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1

* data: 50 ohm sources with 40 ps edges into CML source stages; post is one UI late
Vdp dp 0 dc {vdd} pulse(0 {vdd} {4*ui} {tr} {tr} {8*ui-tr} {16*ui})
Vdn dn 0 dc 0 pulse({vdd} 0 {4*ui} {tr} {tr} {8*ui-tr} {16*ui})
Vqp qp 0 dc {vdd} pulse(0 {vdd} {5*ui} {tr} {tr} {8*ui-tr} {16*ui})
Vqn qn 0 dc 0 pulse({vdd} 0 {5*ui} {tr} {tr} {8*ui-tr} {16*ui})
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
Rlp OUTP CT 50
Rln OUTN CT 50
Cct CT 0 100n
Iacp 0 OUTP dc 0 ac 1
Iacn 0 OUTN dc 0 ac 0
.csparam vddc={vdd}

.control
set num_threads=1
setplot const

* bench references: ITAIL and IREF to 100 uA each
let lo = 2k
let hi = 40k
let k = 0
while k < 16
  let mid = (lo + hi) / 2
  alter rbt = mid
  op
  setplot const
  if @m.xpot.msky130_fd_pr__pfet_01v8[id] > 100u
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let k = k + 1
end
let lo = 2k
let hi = 40k
let k = 0
while k < 16
  let mid = (lo + hi) / 2
  alter rbi = mid
  op
  setplot const
  if @m.xpoi.msky130_fd_pr__pfet_01v8[id] > 100u
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let k = k + 1
end

* rtrim as production test sets it: the code whose gate-drive load at 25 C is nearest 265 ohm,
* read at the top of GP with the data high at amp 7, where only the bleed and leakage flow
set tcorner = $temp
option temp=25
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
let code = 0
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
    let rl = (v(vdda) - v(xd.gp)) / (@m.xd.xmblp.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngmain.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgmain.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp0.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp0.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp1.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp1.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp2.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp2.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp3.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp3.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp0.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp1.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp2.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp3.msky130_fd_pr__nfet_01v8[id])
    set rlval = "$&rl"
    setplot const
    if $rlval < 265
      let code = try
    end
    destroy all
  end
  let step = floor(step / 2)
end
let best = 1e9
let k = 0
while k < 2
  let try = code + k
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
  let rl = (v(vdda) - v(xd.gp)) / (@m.xd.xmblp.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngmain.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgmain.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp0.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp0.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp1.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp1.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp2.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp2.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmwngp3.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmypgp3.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp0.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp1.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp2.msky130_fd_pr__nfet_01v8[id] + @m.xd.xmxngp3.msky130_fd_pr__nfet_01v8[id])
  set rlval = "$&rl"
  setplot const
  if abs($rlval - 265) < best
    let best = abs($rlval - 265)
    let rtcode = try
    let rlbest = $rlval
  end
  destroy all
  let k = k + 1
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

* calibration: ICAL for a mean small-signal output resistance of 50 ohm at amp 7, post 0
let lo = 5k
let hi = 200k
let k = 0
while k < 14
  let mid = (lo + hi) / 2
  alter rbc = mid
  alter vdp dc = 0
  alter vdn dc = vddc
  alter vqp dc = 0
  alter vqn dc = vddc
  ac lin 1 10meg 10meg
  let r = 1 / (real(1 / v(outp)) - 0.02)
  set r0 = "$&r"
  alter vdp dc = vddc
  alter vdn dc = 0
  alter vqp dc = vddc
  alter vqn dc = 0
  ac lin 1 10meg 10meg
  let r = 1 / (real(1 / v(outp)) - 0.02)
  set r1 = "$&r"
  setplot const
  let rmean = ($r0 + $r1) / 2
  if rmean > 50
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
op
let ical = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let itail = 1e6 * @m.xpot.msky130_fd_pr__pfet_01v8[id]
let iref = 1e6 * @m.xpoi.msky130_fd_pr__pfet_01v8[id]
echo RESULT bias itail_uA $&itail iref_uA $&iref ical_uA $&ical rtrim $&rtcode load_25C_ohm $&rlbest
destroy all

* static states at the calibrated code
alter va0 dc = vddc
alter va1 dc = vddc
alter va2 dc = vddc
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set rp = "$&r"
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outn)) - 0.02)
set rn = "$&r"
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
op
let ifp = 1e3 * @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let ifn = 1e3 * @m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
let vod = 1e3 * (v(outp) - v(outn))
echo RESULT amp 7 data 0 if_p_mA $&ifp if_n_mA $&ifn rout_p_ohm $rp rout_n_ohm $rn vod_mV $&vod
let ia = -1e3 * i(vdda)
let idd = -1e3 * i(vddd)
let ir = -1e3 * i(vdrv)
echo RESULT amp 7 data 0 supply_mA vdda $&ia vddd $&idd vdddrv $&ir
destroy all
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set rp = "$&r"
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outn)) - 0.02)
set rn = "$&r"
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
op
let ifp = 1e3 * @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let ifn = 1e3 * @m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
let vod = 1e3 * (v(outp) - v(outn))
echo RESULT amp 7 data 1 if_p_mA $&ifp if_n_mA $&ifn rout_p_ohm $rp rout_n_ohm $rn vod_mV $&vod
let ia = -1e3 * i(vdda)
let idd = -1e3 * i(vddd)
let ir = -1e3 * i(vdrv)
echo RESULT amp 7 data 1 supply_mA vdda $&ia vddd $&idd vdddrv $&ir
let tmin = 1
let m = @m.xd.xmt7main.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt7main.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt3main.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt3main.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt6main.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt6main.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt12main.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt12main.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt7p0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt7p0.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt3p0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt3p0.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt6p0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt6p0.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt12p0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt12p0.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt7p1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt7p1.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt3p1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt3p1.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt6p1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt6p1.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt12p1.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt12p1.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt7p2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt7p2.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt3p2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt3p2.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt6p2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt6p2.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt12p2.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt12p2.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt7p3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt7p3.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt3p3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt3p3.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt6p3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt6p3.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let m = @m.xd.xmt12p3.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmt12p3.msky130_fd_pr__nfet_01v8[vdsat]
if m < tmin
  let tmin = m
end
let tmin = 1e3 * tmin
let swl = 1e3 * (@m.xd.xmwpmain.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmwpmain.msky130_fd_pr__nfet_01v8[vdsat])
let skl = 1e3 * (@m.xd.xmskn.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmskn.msky130_fd_pr__nfet_01v8[vdsat])
let skh = 1e3 * (@m.xd.xmskp.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xmskp.msky130_fd_pr__nfet_01v8[vdsat])
let psl = 1e3 * (abs(@m.xd.xmpsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmpsn.msky130_fd_pr__pfet_01v8[vdsat]))
let psh = 1e3 * (abs(@m.xd.xmpsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmpsp.msky130_fd_pr__pfet_01v8[vdsat]))
let pcl = 1e3 * (abs(@m.xd.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmpcn.msky130_fd_pr__pfet_01v8[vdsat]))
let pch = 1e3 * (abs(@m.xd.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xd.xmpcp.msky130_fd_pr__pfet_01v8[vdsat]))
let ffl = 1e3 * (@m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ffh = 1e3 * (@m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let dsel = 1e3 * (v(xd.dm_main) - v(xd.t12_main))
echo RESULT headroom_mV tail $&tmin switch_low $&swl sink_low $&skl sink_high $&skh psource_low $&psl psource_high $&psh pcascode_low $&pcl pcascode_high $&pch follower_low $&ffl follower_high $&ffh select_drop $&dsel
let vgsf = v(xd.gp) - v(outp)
echo RESULT levels gate_top $&v(xd.gp) pad_high $&v(outp) pad_low $&v(outn) tail_node $&v(xd.dm_main) vgs_follower $&vgsf mp $&v(mp) mn $&v(mn)
destroy all
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set rp = "$&r"
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outn)) - 0.02)
set rn = "$&r"
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
op
let ifp = 1e3 * @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let ifn = 1e3 * @m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
let vod = 1e3 * (v(outp) - v(outn))
echo RESULT amp 0 data 0 if_p_mA $&ifp if_n_mA $&ifn rout_p_ohm $rp rout_n_ohm $rn vod_mV $&vod
let ia = -1e3 * i(vdda)
let idd = -1e3 * i(vddd)
let ir = -1e3 * i(vdrv)
echo RESULT amp 0 data 0 supply_mA vdda $&ia vddd $&idd vdddrv $&ir
destroy all
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set rp = "$&r"
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outn)) - 0.02)
set rn = "$&r"
alter @iacp[acmag] = 1
alter @iacn[acmag] = 0
op
let ifp = 1e3 * @m.xd.xmfp.msky130_fd_pr__nfet_01v8_lvt[id]
let ifn = 1e3 * @m.xd.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]
let vod = 1e3 * (v(outp) - v(outn))
echo RESULT amp 0 data 1 if_p_mA $&ifp if_n_mA $&ifn rout_p_ohm $rp rout_n_ohm $rn vod_mV $&vod
let ia = -1e3 * i(vdda)
let idd = -1e3 * i(vddd)
let ir = -1e3 * i(vdrv)
echo RESULT amp 0 data 1 supply_mA vdda $&ia vddd $&idd vdddrv $&ir
destroy all
alter va0 dc = vddc
alter va1 dc = vddc
alter va2 dc = vddc
alter vp0 dc = vddc
alter vp1 dc = vddc
alter vp2 dc = 0
alter vp3 dc = vddc
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = 0
alter vqn dc = vddc
op
let vtr = v(outp) - v(outn)
set vtrs = "$&vtr"
destroy all
alter vqp dc = vddc
alter vqn dc = 0
op
let vst = v(outp) - v(outn)
let dstat = 20 * log10($vtrs / vst)
let vtrm = 2e3 * $vtrs
let vstm = 2e3 * vst
echo RESULT static post 11 transition_mVppd $&vtrm steady_mVppd $&vstm deemph_dB $&dstat
destroy all
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
setplot const
let rcal0 = mid
alter rbc = rcal0 / 0.8
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r0 = "$&r"
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r1 = "$&r"
op
let ic = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let rm = ($r0 + $r1) / 2
echo RESULT sensitivity ical_uA $&ic rout_mean_ohm $&rm
destroy all
alter rbc = rcal0 / 0.9
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r0 = "$&r"
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r1 = "$&r"
op
let ic = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let rm = ($r0 + $r1) / 2
echo RESULT sensitivity ical_uA $&ic rout_mean_ohm $&rm
destroy all
alter rbc = rcal0 / 1.1
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r0 = "$&r"
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r1 = "$&r"
op
let ic = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let rm = ($r0 + $r1) / 2
echo RESULT sensitivity ical_uA $&ic rout_mean_ohm $&rm
destroy all
alter rbc = rcal0 / 1.25
alter vdp dc = 0
alter vdn dc = vddc
alter vqp dc = 0
alter vqn dc = vddc
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r0 = "$&r"
alter vdp dc = vddc
alter vdn dc = 0
alter vqp dc = vddc
alter vqn dc = 0
ac lin 1 10meg 10meg
let r = 1 / (real(1 / v(outp)) - 0.02)
set r1 = "$&r"
op
let ic = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let rm = ($r0 + $r1) / 2
echo RESULT sensitivity ical_uA $&ic rout_mean_ohm $&rm
destroy all
setplot const
alter rbc = rcal0

* transients: 8 ones and 8 zeros at 4 Gb/s, the post tap one UI late
alter va0 dc = vddc
alter va1 dc = vddc
alter va2 dc = vddc
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
tran 2p 10n
let vd = v(outp) - v(outn)
meas tran tx when vd=0 rise=2
let t1 = tx + 125p
let t2 = tx + 1875p
let t3 = tx + 2125p
let t4 = tx + 3875p
meas tran vfirst find vd at=$&t1
meas tran vlast find vd at=$&t2
meas tran vfirst0 find vd at=$&t3
meas tran vlast0 find vd at=$&t4
meas tran iavg_drv avg i(vdrv) from=$&tx to=$&t4
meas tran iavg_dda avg i(vdda) from=$&tx to=$&t4
let swing = 1e3 * (vlast - vlast0)
let first = 1e3 * (vfirst - vfirst0)
let deemph = 20 * log10(first / swing)
let idrv = -1e3 * iavg_drv
let idda = -1e3 * iavg_dda
echo RESULT tran a7p0 swing_mVppd $&swing first_bit_mVppd $&first deemph_dB $&deemph idrv_mA $&idrv idda_mA $&idda
destroy all
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
tran 2p 10n
let vd = v(outp) - v(outn)
meas tran tx when vd=0 rise=2
let t1 = tx + 125p
let t2 = tx + 1875p
let t3 = tx + 2125p
let t4 = tx + 3875p
meas tran vfirst find vd at=$&t1
meas tran vlast find vd at=$&t2
meas tran vfirst0 find vd at=$&t3
meas tran vlast0 find vd at=$&t4
meas tran iavg_drv avg i(vdrv) from=$&tx to=$&t4
meas tran iavg_dda avg i(vdda) from=$&tx to=$&t4
let swing = 1e3 * (vlast - vlast0)
let first = 1e3 * (vfirst - vfirst0)
let deemph = 20 * log10(first / swing)
let idrv = -1e3 * iavg_drv
let idda = -1e3 * iavg_dda
echo RESULT tran a0p0 swing_mVppd $&swing first_bit_mVppd $&first deemph_dB $&deemph idrv_mA $&idrv idda_mA $&idda
destroy all
alter va0 dc = vddc
alter va1 dc = vddc
alter va2 dc = vddc
alter vp0 dc = vddc
alter vp1 dc = vddc
alter vp2 dc = 0
alter vp3 dc = vddc
tran 2p 10n
let vd = v(outp) - v(outn)
meas tran tx when vd=0 rise=2
let t1 = tx + 125p
let t2 = tx + 1875p
let t3 = tx + 2125p
let t4 = tx + 3875p
meas tran vfirst find vd at=$&t1
meas tran vlast find vd at=$&t2
meas tran vfirst0 find vd at=$&t3
meas tran vlast0 find vd at=$&t4
meas tran iavg_drv avg i(vdrv) from=$&tx to=$&t4
meas tran iavg_dda avg i(vdda) from=$&tx to=$&t4
let swing = 1e3 * (vlast - vlast0)
let first = 1e3 * (vfirst - vfirst0)
let deemph = 20 * log10(first / swing)
let idrv = -1e3 * iavg_drv
let idda = -1e3 * iavg_dda
echo RESULT tran a7p11 swing_mVppd $&swing first_bit_mVppd $&first deemph_dB $&deemph idrv_mA $&idrv idda_mA $&idda
destroy all
rusage cputime
.endc
.end
