zcal block bench: bridge voltages against ICALR, rtrim against RCAL, comparator decisions in both SWAP states
* IREF and ICALR come from PMOS mirrors fed from resistors to a bench rail; the control block tunes IREF
* to 50 uA and sweeps ICALR. RCAL gets the production-test resistor first, then is left open.
.param rcalx=1255.5 tck=64n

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

* 15.6 MHz comparator clock, 200 ps edges through 100 ohm; high at DC so every capacitor node is reset in the operating point
Vck cks 0 dc {vdd} pulse(0 {vdd} 10n 200p 200p {tck/2-200p} {tck})
Rck cks CK 100

* bias references
Rbi VDDB nbi 20k
XNBI nbi nbi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XNMI pbi nbi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XPBI pbi pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOI IREF pbi VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
Rbc VDDB nbc 40k
XNBC nbc nbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XNMC pbc nbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XPBC pbc pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1
XPOC ICALR pbc VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 mult=1 m=1

* production-test resistor on RCAL, 1255.5 ohm (24 x 52.31 ohm); set to 1 Tohm once rtrim is found
Rcx RCAL 0 {rcalx}
Ccx RCAL 0 2p

XZ ICALR rt5 rt4 rt3 rt2 rt1 rt0 swap CK RCAL ZCMP IREF VDDA VDDD VDDDRV 0 zcal
Cz ZCMP 0 10f

* small-signal probe: a copy of one replica finger at the mean replica current, gate on VG
XPR VDDDRV pgate prb prb sky130_fd_pr__nfet_01v8_lvt L=0.2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Iprb prb 0 64u
Vpg pgate 0 1.5
.csparam vddc={vdd}
.control
set num_threads=1
setplot const

* IREF to 50 uA
let lo = 2k
let hi = 60k
let k = 0
while k < 16
  let mid = (lo + hi) / 2
  alter rbi = mid
  op
  setplot const
  if @m.xpoi.msky130_fd_pr__pfet_01v8[id] > 50u
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let k = k + 1
end

* production trim at 25 C with the test resistor on RCAL (zcal sees RCAL low and enters test)
set tcorner = $temp
option temp=25
let lo = 5k
let hi = 200k
let k = 0
while k < 16
  let mid = (lo + hi) / 2
  alter rbc = mid
  op
  setplot const
  if @m.xpoc.msky130_fd_pr__pfet_01v8[id] > 25u
    let lo = mid
  else
    let hi = mid
  end
  destroy all
  let k = k + 1
end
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
    let t = v(rcal) - (v(xz.reft1) - v(xz.rep1))
    set tval = "$&t"
    setplot const
    if $tval > 0
      let code = try
    end
    destroy all
  end
  let step = floor(step / 2)
end
let best = 1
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
  let t = v(rcal) - (v(xz.reft1) - v(xz.rep1))
  let rref = (v(xz.reft1) - v(xz.rep1)) / @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
  set tval = "$&t"
  set rval = "$&rref"
  set testv = "$&v(xz.test)"
  setplot const
  if abs($tval) < best
    let best = abs($tval)
    let rtcode = try
    let rrefbest = $rval
    let testbest = $testv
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
let errmv = 1e3 * best
echo RESULT rtrim code $&rtcode rref_25C_ohm $&rrefbest test_level $&testbest residual_mV $&errmv
option temp=$tcorner
alter rcx = 1e12

* bridge against ICALR (SWAP = 0): replica difference V(REP1) - V(REP2), reference drop V(REFT1) - V(REP1)
foreach rc 150k 100k 80k 65k 55k 47k 41k 36k 32k 28k 25k 22k 19k
  alter rbc = $rc
  op
  let icalr = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
  let diff = 1e3 * (v(xz.rep1) - v(xz.rep2))
  let drop = 1e3 * (v(xz.reft1) - v(xz.rep1))
  let bridge = diff - drop
  echo RESULT sweep icalr_uA $&icalr diff_mV $&diff drop_mV $&drop bridge_mV $&bridge
  destroy all
end

* crossing
let lo = 5k
let hi = 200k
let k = 0
while k < 18
  let mid = (lo + hi) / 2
  alter rbc = mid
  op
  let b = (v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1))
  set bval = "$&b"
  setplot const
  if $bval > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
op
let icalr = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let diff = 1e3 * (v(xz.rep1) - v(xz.rep2))
let drop = 1e3 * (v(xz.reft1) - v(xz.rep1))
let bridge = diff - drop
let ia = @m.xz.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]
let ib = @m.xz.xmr2.msky130_fd_pr__nfet_01v8_lvt[id]
let ir = @m.xz.xmrs.msky130_fd_pr__pfet_01v8[id]
let chord = (v(xz.rep1) - v(xz.rep2)) / (ib - ia)
let imid = (ia + ib) / 2
let vgate = v(xz.vg)
let vsrc = (v(xz.rep1) + v(xz.rep2)) / 2
let ia_uA = 1e6 * ia
let ib_uA = 1e6 * ib
let ir_uA = 1e6 * ir
let rb = 1e3 * drop / ir_uA
echo RESULT cross icalr_uA $&icalr diff_mV $&diff drop_mV $&drop ia_uA $&ia_uA ib_uA $&ib_uA iref_uA $&ir_uA rref_ohm $&rb chord_ohm $&chord
let za = -1e3 * i(vdda)
let zd = -1e3 * i(vddd)
let zr = -1e3 * i(vdrv)
echo RESULT supply_mA vdda $&za vddd $&zd vdddrv $&zr
alter iprb dc = $&imid
alter vpg dc = $&vgate
destroy all
op
let gss = @m.xpr.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xpr.msky130_fd_pr__nfet_01v8_lvt[gds]
let rss = 1 / gss
echo RESULT smallsignal probe_ohm $&rss probe_source $&v(prb)
destroy all

* bridge at plus1mV
let lo = 5k
let hi = 200k
let k = 0
while k < 18
  let mid = (lo + hi) / 2
  alter rbc = mid
  op
  let b = (v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1))
  set bval = "$&b"
  setplot const
  if $bval > 0.001
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
op
let icalr = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let diff = 1e3 * (v(xz.rep1) - v(xz.rep2))
let drop = 1e3 * (v(xz.reft1) - v(xz.rep1))
let bridge = diff - drop
echo RESULT input plus1mV bridge_mV $&bridge icalr_uA $&icalr
destroy all
alter vsw dc = 0
tran 0.1n 270n
meas tran z1 find v(zcmp) at=195n
meas tran z2 find v(zcmp) at=259n
echo RESULT decision plus1mV swap 0 zcmp_195ns $&z1 zcmp_259ns $&z2
destroy all
alter vsw dc = vddc
tran 0.1n 270n
meas tran z1 find v(zcmp) at=195n
meas tran z2 find v(zcmp) at=259n
echo RESULT decision plus1mV swap 1 zcmp_195ns $&z1 zcmp_259ns $&z2
destroy all
alter vsw dc = 0

* bridge at minus1mV
let lo = 5k
let hi = 200k
let k = 0
while k < 18
  let mid = (lo + hi) / 2
  alter rbc = mid
  op
  let b = (v(xz.rep1) - v(xz.rep2)) - (v(xz.reft1) - v(xz.rep1))
  set bval = "$&b"
  setplot const
  if $bval > -0.001
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
op
let icalr = 1e6 * @m.xpoc.msky130_fd_pr__pfet_01v8[id]
let diff = 1e3 * (v(xz.rep1) - v(xz.rep2))
let drop = 1e3 * (v(xz.reft1) - v(xz.rep1))
let bridge = diff - drop
echo RESULT input minus1mV bridge_mV $&bridge icalr_uA $&icalr
destroy all
alter vsw dc = 0
tran 0.1n 270n
meas tran z1 find v(zcmp) at=195n
meas tran z2 find v(zcmp) at=259n
echo RESULT decision minus1mV swap 0 zcmp_195ns $&z1 zcmp_259ns $&z2
destroy all
alter vsw dc = vddc
tran 0.1n 270n
meas tran z1 find v(zcmp) at=195n
meas tran z2 find v(zcmp) at=259n
echo RESULT decision minus1mV swap 1 zcmp_195ns $&z1 zcmp_259ns $&z2
destroy all
alter vsw dc = 0
rusage cputime
.endc
.end
