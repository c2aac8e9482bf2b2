tellen-drive driver bench, calibration: rtrim and cal through zcal's comparator
* The first of the bench's two sessions. bias_ref is the first instance here and in grid.sp, so
* both sessions draw the same mismatch for it; every other block of a session draws its own.
.param temp_corner=25 tck=64n tread=8n cal_step=16n frozen=0
* the sequencer's coarse trial, SWAP limit, error-state code and settle count, and the time from a
* code change to the latch edge that decides it; the bench sets them from the RTL
.param coarse_fine=-1 cal_limit=-1 cal_default=-1 cal_settle=-1 tdecide=-1
.csparam vddc={vdd}
.csparam tcorner={temp_corner}
.csparam cal_step={cal_step}
.csparam frozen={frozen}
.csparam coarse_fine={coarse_fine}
.csparam cal_limit={cal_limit}
.csparam cal_default={cal_default}
.csparam cal_settle={cal_settle}
.csparam tdecide={tdecide}
.csparam tread={tread}
.csparam tck={tck}

* ideal rails
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvdddrv VDDDRV 0 {vdd}
vvss VSS 0 0

* static code pins, each through 1 k from a CMOS-level source that the control script alters
vrtrim5 rtrim5_src 0 0
vrtrim4 rtrim4_src 0 0
vrtrim3 rtrim3_src 0 0
vrtrim2 rtrim2_src 0 0
vrtrim1 rtrim1_src 0 0
vrtrim0 rtrim0_src 0 0
vcal7 cal7_src 0 0
vcal6 cal6_src 0 0
vcal5 cal5_src 0 0
vcal4 cal4_src 0 0
vcal3 cal3_src 0 0
vcal2 cal2_src 0 0
vcal1 cal1_src 0 0
vcal0 cal0_src 0 0
vswap swap_src 0 0
rrtrim5 rtrim5_src rtrim5 1k
rrtrim4 rtrim4_src rtrim4 1k
rrtrim3 rtrim3_src rtrim3 1k
rrtrim2 rtrim2_src rtrim2 1k
rrtrim1 rtrim1_src rtrim1 1k
rrtrim0 rtrim0_src rtrim0 1k
rcal7 cal7_src cal7 1k
rcal6 cal6_src cal6 1k
rcal5 cal5_src cal5 1k
rcal4 cal4_src cal4 1k
rcal3 cal3_src cal3 1k
rcal2 cal2_src cal2 1k
rcal1 cal1_src cal1 1k
rcal0 cal0_src cal0 1k
rswap swap_src swap 1k

* bias_ref, one 50 uA output to each block; the data path's outputs into diodes as its cells take them
xbias ib_e2c ib_o2c ib_pdm ib_pdp ib_dac ib_dacz ib_zcal
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSS bias_ref
xload0 ib_e2c ib_e2c VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload1 ib_o2c ib_o2c VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload2 ib_pdm ib_pdm VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload3 ib_pdp ib_pdp VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload4 ib_dac ib_dac VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* comparator clock through 100 ohm with 200 ps edges. A trial holds it high (auto-zero) from the code
* change, then gives 32 ns of compare, so the latch edge comes tdecide after the code change as in the
* chip. ZCMP is read tread after the edge and the next code goes in at once.
vcmpclk cmpclk_src 0 pulse({vdd} 0 {tdecide-tck/2} 200p 200p {tck/2-200p} {tdecide+tread})
rcmpclk cmpclk_src CMPCLK 100

* calibration bridge on its own DAC copy; production-test resistor and pad capacitance on RCAL
xdacz cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 ib_dacz ICALR VDDA VDDA VDDD VSS bias_dac
xzcal ICALR rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 swap CMPCLK RCAL ZCMP ib_zcal VDDA VDDD VDDDRV VSS zcal
rrcal RCAL 0 50
crcal RCAL 0 2p
czcmp ZCMP 0 10f

.control
set num_threads=1
option klu
if tdecide lt 0
  echo coarse_fine, cal_limit, cal_default, cal_settle and tdecide were not set
  quit 1
end

* Vectors made while a transient runs belong to its plot, so every value that outlives a run is kept
* in a shell variable, and each run ends with setplot const.

* decision n is read tread after the n-th latch edge, and the next trial code goes in at once
let tfirst = tdecide + tread
let tstep = tdecide + tread
let tmaxcal = cal_step
echo trial $&tdecide $&tstep

* ---- rtrim against RCAL at 25 C, SWAP low then high --------------------------------------------
option temp=25
let value = 128
foreach k 0 1 2 3 4 5 6 7
  let level = vddc * (floor(value / 2^$k) - 2 * floor(value / 2^($k + 1)))
  alter vcal$k dc = $&level
end
let tnext = tfirst
let tstop = tfirst + 11 * tstep + 1n
let running = 0
foreach swap 0 1
  let level = vddc * $swap
  alter vswap dc = $&level
  let code = 0
  foreach pos 5 4 3 2 1 0
    let trial = code + 2^$pos
    foreach k 0 1 2 3 4 5
      let level = vddc * (floor(trial / 2^$k) - 2 * floor(trial / 2^($k + 1)))
      alter vrtrim$k dc = $&level
    end
    delete all
    stop when time gt $&tnext
    if running = 0
      tran 0.1n $&tstop 0 $&tmaxcal
      let running = 1
    else
      resume
    end
    let last = length(time) - 1
    let decided = v(zcmp)[last]
    let bridge = (v(xzcal.reft1)[last] - v(xzcal.rep1)[last]) - v(rcal)[last]
    let when = time[last]
    echo decision rtrim 25 $swap $pos $&trial $&decided $&bridge $&when
    let rises = decided gt vddc / 2
    if $swap = 1
      let rises = decided lt vddc / 2
    end
    if rises
      let code = trial
    end
    let tnext = tnext + tstep
  end
  echo result rtrim 25 $swap $&code
  set rtrim_swap$swap = "$&code"
end
delete all
resume
setplot const
let code_rtrim = floor(($rtrim_swap0 + $rtrim_swap1 + 1) / 2)
echo code rtrim 25 $&code_rtrim
foreach k 0 1 2 3 4 5
  let level = vddc * (floor(code_rtrim / 2^$k) - 2 * floor(code_rtrim / 2^($k + 1)))
  alter vrtrim$k dc = $&level
end

* ---- cal on the bridge, RCAL open (mission mode), as the sequencer searches -------------------
* coarse bits tried at fine coarse_fine, then the fine bits, at the corner's temperature; first at
* 25 C too where the frozen-code figure needs it and the corner is at another temperature
alter rrcal resistance = 1e12
let phase = 1
if frozen gt 0
  if tcorner ne 25
    let phase = 0
  end
end
while phase lt 2
  if phase eq 0
    option temp=25
    set tag = 25
  else
    option temp=$&tcorner
    set tag = "$&tcorner"
  end
  let tnext = tfirst
  let tstop = tfirst + 15 * tstep + 1n
  let running = 0
  foreach swap 0 1
    let level = vddc * $swap
    alter vswap dc = $&level
    let code = 0
    foreach pos 7 6 5 4 3 2 1 0
      let trial = code + 2^$pos
      let point = trial
      if $pos ge 6
        let point = trial + coarse_fine
      end
      foreach k 0 1 2 3 4 5 6 7
        let level = vddc * (floor(point / 2^$k) - 2 * floor(point / 2^($k + 1)))
        alter vcal$k dc = $&level
      end
      delete all
      stop when time gt $&tnext
      if running = 0
        tran 0.1n $&tstop 0 $&tmaxcal
        let running = 1
      else
        resume
      end
      let last = length(time) - 1
      let decided = v(zcmp)[last]
      let bridge = (v(xzcal.rep1)[last] - v(xzcal.rep2)[last]) - (v(xzcal.reft1)[last] - v(xzcal.rep1)[last])
      if $swap = 1
        let bridge = (v(xzcal.rep2)[last] - v(xzcal.rep1)[last]) - (v(xzcal.reft2)[last] - v(xzcal.rep2)[last])
      end
      let when = time[last]
      echo decision cal $tag $swap $pos $&point $&decided $&bridge $&when
      let rises = decided gt vddc / 2
      if $swap = 1
        let rises = decided lt vddc / 2
      end
      if rises
        let code = trial
      end
      let tnext = tnext + tstep
    end
    echo result cal $tag $swap $&code
    set cal_swap$swap = "$&code"
  end
  delete all
  resume
  setplot const

  * mean on the scale 32 coarse + fine, in the higher coarse code where it fits
  let code0 = $cal_swap0
  let code1 = $cal_swap1
  let fine0 = code0 - 64 * floor(code0 / 64)
  let fine1 = code1 - 64 * floor(code1 / 64)
  let index0 = 32 * floor(code0 / 64) + fine0
  let index1 = 32 * floor(code1 / 64) + fine1
  let middle = floor((index0 + index1 + 1) / 2)
  let coarse = max(floor(code0 / 64), floor(code1 / 64))
  if middle lt 32 * coarse
    let coarse = min(floor(code0 / 64), floor(code1 / 64))
  end
  let mean = 64 * coarse + min(middle - 32 * coarse, 63)

  * the sequencer's error checks; its error state leaves cal at the register default
  let failed = (fine0 eq 0) + (fine0 eq 63) + (fine1 eq 0) + (fine1 eq 63) + (abs(index0 - index1) gt cal_limit)
  let applied = mean
  if failed gt 0
    let applied = cal_default
  end
  echo code cal $tag $&applied $&mean $&failed
  let phase = phase + 1
end
echo calibrated

* bias_ref's mismatch draw, which grid.sp prints too: both sessions must show the same
let vth_in = @m.xbias.xmi1.msky130_fd_pr__nfet_01v8[vth]
let vth_ref = @m.xbias.xmi2.msky130_fd_pr__nfet_01v8[vth]
let vth_mirror = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[vth]
echo bias_ref $&vth_in $&vth_ref $&vth_mirror
echo finished
rusage cputime
.endc
.end
