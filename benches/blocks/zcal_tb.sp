zcal block bench: rtrim against a 50 ohm RCAL, bridge voltages against ICALR, comparator decisions
* IREF and ICALR come from PMOS mirrors like bias_ref's and bias_dac's outputs. RCAL carries the
* production-test resistor (50 ohm) for the rtrim step at 25 C and is then left open.
* ical_drv is the driver's ICAL for a mean output resistance of 50 ohm at tt: driver_tb.sp found 26.11 uA
* with the sinks at 64 x ICAL, so 52.22 uA now that they carry 32 x ICAL.
* quick=1 leaves out the comparator transients, for the mismatch samples.
.param rcalx=50 tck=64n ical_drv=52.22u quick=0
* fingers in each replica; the main follower has 24
.param fingers=8

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}
Vdrv VDDDRV 0 {vdd}
Vddb VDDB 0 {vdd}

* SWAP and rtrim through 1 k from CMOS-level sources
Rsw swap csw 1k
Vsw csw 0 0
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

* 15.6 MHz comparator clock, 200 ps edges through 100 ohm, high at DC so every capacitor node is reset
Vck cks 0 dc {vdd} pulse(0 {vdd} 10n 200p 200p {tck/2-200p} {tck})
Rck cks CK 100

* bias pins
Ibi pbi 0 dc 50u
XPBI pbi pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOI IREF pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Ibc pbc 0 dc {ical_drv}
* step on ICALR for the settling check at the end of the run, zero until then
Ist pbc 0 dc 0 pwl(0 0 1 0)
XPBC pbc pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOC ICALR pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1

* production-test resistor and pad capacitance on RCAL
Rcx RCAL 0 {rcalx}
Ccx RCAL 0 2p
* With RCAL open the test-mode loop (RCAL, TEST, MST) also balances at mid-rail, an equilibrium that a
* transient leaves at once but an operating point can land on (ss_hot, SWAP high). Rpu holds the open
* pad at VDDA in the mission operating points, where it carries no current.
Rpu RCAL VDDA 1e12

XZ ICALR rt5 rt4 rt3 rt2 rt1 rt0 swap CK RCAL ZCMP IREF VDDA VDDD VDDDRV 0 zcal
Cz ZCMP 0 10f

* small-signal probe: one replica finger at the mean current of a finger, gate at VG, drain on VDDDRV
XPR VDDDRV pgate prb prb sky130_fd_pr__nfet_01v8_lvt L=0.2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
+ sa=0 sb=0 sd=0 mult=1 m=1
Iprb prb 0 dc 80u ac 1
Vpg pgate 0 1.5
.csparam vddc={vdd}
.csparam ical_drv={ical_drv}
.csparam quick={quick}
.csparam tck={tck}
.csparam fingers={fingers}

.control
set num_threads=1
setplot const

* IREF to 50 uA
let ii = 50u
let k = 0
while k < 2
  op
  let c = 50u / @m.xpoi.msky130_fd_pr__pfet_01v8[id]
  set cv = "$&c"
  setplot const
  destroy all
  let ii = ii * $cv
  alter ibi dc = ii
  let k = k + 1
end
let ic = ical_drv
op
let c = ical_drv / @m.xpoc.msky130_fd_pr__pfet_01v8[id]
set cv = "$&c"
setplot const
destroy all
let ic = ic * $cv
alter ibc dc = ic

* production step at 25 C: 50 ohm on RCAL puts zcal in test, the reference current flows through
* REFT1 -> REP1 -> RCAL with its scaled copy, and the code is the one where the drop REFT1 - REP1
* crosses V(RCAL). R_ref rises with the code.
set tcorner = $temp
option temp=25
let code = 0
let best = 1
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
    let t = v(rcal) - (v(xz.reft1) - v(xz.rep1))
    let rr = (v(xz.reft1) - v(xz.rep1)) / @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
    let kr = @m.xz.xmrx.msky130_fd_pr__pfet_01v8[id] / @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
    set tv = "$&t"
    set rv = "$&rr"
    set kv = "$&kr"
    set testv = "$&v(xz.test)"
    setplot const
    destroy all
    if $tv > 0
      let code = try
    end
    if abs($tv) < best
      let best = abs($tv)
      let rtcode = try
      let rrefbest = $rv
      let kbest = $kv
      let testbest = $testv
    end
  end
  let step = floor(step / 2)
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
echo rtrim_code = $&rtcode
let x = 1e3 * best
echo rtrim_residual_mv = $&x
echo rref_25c_ohm = $&rrefbest
let x = rrefbest * fingers / 24
echo rref_per_finger_25c_ohm = $&x
let x = 1 + kbest
echo rcal_current_ratio = $&x
echo test_level_v = $&testbest

* the comparator in test one code under the highest code below the target (ZCMP = 1 asks for a higher
* code) and two codes over it, about 0.5 mV each side of the balance
foreach c 0 1
  let b = code - 1 + 3 * $c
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
  let x = 1e3 * (v(rcal) - (v(xz.reft1) - v(xz.rep1)))
  echo test_bridge_mv_$c = $&x
  destroy all
  if quick < 0.5
    tran 0.1n 200n
    meas tran z1 find v(zcmp) at=195n
    echo zcmp_test_$c = $&z1
    destroy all
  end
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
alter rcx = 1e12
alter rpu = 10k

* R_ref against temperature at the trimmed code, from the drop and the reference current
foreach t -20 25 105
  option temp=$t
  op
  let x = (v(xz.reft1) - v(xz.rep1)) / @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
  set rtv = "$&x"
  setplot const
  destroy all
  let rref_t = $rtv
  echo rref_$t = $&rref_t
  if $t = 25
    let rref_at25 = rref_t
  end
end
foreach t -20 105
  option temp=$t
  op
  let x = 100 * ((v(xz.reft1) - v(xz.rep1)) / @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id] / rref_at25 - 1)
  set rtv = "$&x"
  setplot const
  destroy all
  echo rref_drift_pct_$t = $rtv
end
option temp=$tcorner

* mission, SWAP = 0: replica difference REP1 - REP2 against the reference drop REFT1 - REP1
foreach f 0.5 0.75 1 1.25 1.5
  let x = ic * $f
  alter ibc dc = x
  op
  let icalr = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
  let diff = 1e3 * (v(xz.rep1) - v(xz.rep2))
  let drop = 1e3 * (v(xz.reft1) - v(xz.rep1))
  let bridge = diff - drop
  echo sweep icalr_ua $&icalr diff_mv $&diff drop_mv $&drop bridge_mv $&bridge
  destroy all
end

* the ICALR where the bridge crosses, by bisection on the bench current
let lo = ic * 0.3
let hi = ic * 3
let k = 0
while k < 18
  let mid = (lo + hi) / 2
  alter ibc dc = mid
  op
  let b = (v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1))
  set bv = "$&b"
  setplot const
  destroy all
  if $bv > 0
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let icross = mid
op
let x = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
echo icalr_cross_ua = $&x
let x = 1e3 * (v(xz.rep1) - v(xz.rep2))
echo diff_cross_mv = $&x
let x = 1e3 * (v(xz.reft1) - v(xz.rep1))
echo drop_cross_mv = $&x
let ia = @m.xz.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]
let ib = @m.xz.xmr2.msky130_fd_pr__nfet_01v8_lvt[id]
let x = 1e6 * ia
echo i_rep1_cross_ua = $&x
let x = 1e6 * ib
echo i_rep2_cross_ua = $&x
let x = 1e6 * @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
echo i_ref_cross_ua = $&x
let chord = (v(xz.rep1) - v(xz.rep2)) / (ib - ia)
echo chord_cross_ohm = $&chord
let x = (v(xz.reft1) - v(xz.rep1)) / @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
echo rref_cross_ohm = $&x
let x = -1e3 * i(vdda)
echo i_vdda_ma = $&x
let x = -1e3 * i(vddd)
echo i_vddd_ma = $&x
let x = -1e3 * i(vdrv)
echo i_vdddrv_ma = $&x
let x = 1e6 * @m.xpoi.msky130_fd_pr__pfet_01v8[id]
echo i_iref_ua = $&x
set imid = "$&ia"
set imid2 = "$&ib"
set vgv = "$&v(xz.vg)"
set rch = "$&chord"
destroy all
let im = ($imid + $imid2) / (2 * fingers)
alter iprb dc = im
alter vpg dc = $vgv
ac lin 1 10meg 10meg
let rss = -real(v(prb))
set rssv = "$&rss"
destroy all
echo rss_finger_ohm = $rssv
let x = fingers * $rch / $rssv
echo chord_over_rss = $&x

* the same crossing with SWAP high: the replica difference REP2 - REP1 against REFT2 - REP2. The mean
* of both is what the two searches average to; their distance is the replica and sink offset.
alter vsw dc = vddc
let lo = icross * 0.5
let hi = icross * 2
let k = 0
while k < 18
  let mid = (lo + hi) / 2
  alter ibc dc = mid
  op
  let b = (v(xz.rep2) - v(xz.rep1)) - (v(xz.reft2) - v(xz.rep2))
  set bv = "$&b"
  setplot const
  destroy all
  if $bv > 0
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let icross1 = mid
alter vsw dc = 0
alter ibc dc = (icross + icross1) / 2
op
let x = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let scale = @m.xpoc.msky130_fd_pr__pfet_01v8[id] / ((icross + icross1) / 2)
set xv = "$&x"
set sv = "$&scale"
setplot const
destroy all
echo icalr_cross_mean_ua = $xv
let x = 1e6 * (icross1 - icross) * $sv
echo icalr_cross_apart_ua = $&x
foreach w 0 1
  if $w = 1
    alter vsw dc = vddc
  else
    alter vsw dc = 0
  end
  alter ibc dc = (icross + icross1) / 2
  op
  if $w = 1
    let b = (v(xz.rep2) - v(xz.rep1)) - (v(xz.reft2) - v(xz.rep2))
  else
    let b = (v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1))
  end
  let x = 1e3 * b
  set bv = "$&x"
  setplot const
  destroy all
  echo bridge_at_mean_mv_swap$w = $bv
end
alter vsw dc = 0

* the replica's difference at the driver's 50 ohm ICAL, and the R_ref that would cross there
alter ibc dc = ic
op
let x = (v(xz.rep1) - v(xz.rep2)) / @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
echo rref_for_ical_drv_ohm = $&x
let x = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
echo ical_drv_ua = $&x
destroy all

if quick > 0.5
  rusage cputime
  quit
end

* comparator decisions at +1 mV and -1 mV of bridge, both SWAP states
foreach s 1 -1
  let target = $s * 1m
  if $s > 0
    set sn = plus
  else
    set sn = minus
  end
  let lo = icross * 0.7
  let hi = icross * 1.3
  let k = 0
  while k < 16
    let mid = (lo + hi) / 2
    alter ibc dc = mid
    op
    let b = (v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1))
    set bv = "$&b"
    setplot const
    destroy all
    if $bv > target
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  op
  let x = 1e3 * ((v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1)))
  echo bridge_mv_$sn = $&x
  destroy all
  foreach w 0 1
    if $w = 1
      alter vsw dc = vddc
    else
      alter vsw dc = 0
    end
    tran 0.1n 200n
    meas tran z1 find v(zcmp) at=195n
    set tag = "$sn$w"
    echo zcmp_swap_$tag = $&z1
    destroy all
  end
  alter vsw dc = 0
end
* settling after a trial code: ICALR steps from three times the crossing current (the top of the
* range) and from a twentieth of it (the bottom) to the crossing, SWAP low, clock held in auto-zero.
* The time is the last one at which the bridge is 0.1 mV or more from its final value.
set vh = "$&vddc"
let x = tck / 2 - 200p
set tw = "$&x"
set tp = "$&tck"
alter @vck[pulse] = [ $vh $vh 10n 200p 200p $tw $tp ]
alter ibc dc = icross
foreach g 3 0.05
  let istep = icross * ($g - 1)
  alter ist dc = istep
  alter @ist[pwl] = [ 0 $&istep 20n $&istep 20.2n 0 1u 0 ]
  tran 0.2n 1u
  let bridge = (v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1))
  meas tran bfinal avg bridge from=0.9u to=1u
  let err = abs(bridge - bfinal) - 0.1m
  meas tran tband when err=0 cross=last
  let x = 1e9 * (tband - 20.2n)
  echo settle_from_x$g = $&x ns
  destroy all
end
rusage cputime
.endc
.end
