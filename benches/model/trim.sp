* tellen-drive model: zcal comparator input against rtrim, production step with 50 ohm on RCAL
.param cal=128

.include $ROOT/spice/codes.sp

vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvdddrv VDDDRV 0 {vdd}
vvss VSS 0 0

* rtrim bits from kit buffers whose inputs the control loop sets
vrtrim5 lrtrim5 0 0
vrtrim4 lrtrim4 0 0
vrtrim3 lrtrim3 0 0
vrtrim2 lrtrim2 0 0
vrtrim1 lrtrim1 0 0
vrtrim0 lrtrim0 0 0
xbrtrim5 lrtrim5 VSS VSS VDDD VDDD rtrim5 sky130_fd_sc_hd__buf_1
xbrtrim4 lrtrim4 VSS VSS VDDD VDDD rtrim4 sky130_fd_sc_hd__buf_1
xbrtrim3 lrtrim3 VSS VSS VDDD VDDD rtrim3 sky130_fd_sc_hd__buf_1
xbrtrim2 lrtrim2 VSS VSS VDDD VDDD rtrim2 sky130_fd_sc_hd__buf_1
xbrtrim1 lrtrim1 VSS VSS VDDD VDDD rtrim1 sky130_fd_sc_hd__buf_1
xbrtrim0 lrtrim0 VSS VSS VDDD VDDD rtrim0 sky130_fd_sc_hd__buf_1

xcal cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 VDDD VSS code8 value={cal}
xswap swap VDDD VSS code1 value=0
xzcmpclk zcmpclk VDDD VSS code1 value=0

* production-test resistor and pad capacitance on RCAL
rcal RCAL VSS 50
ccal RCAL VSS 2p

* bias_ref outputs: one to zcal, one to its DAC copy, the rest parked on VDDA
xbias ib_zcal ib_dacz VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VSS bias_ref
xdacz cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 ib_dacz ICALR VDDA VDDA VDDD VSS bias_dac
xzcal ICALR rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 swap zcmpclk RCAL ZCMP ib_zcal VDDA VDDD VDDDRV
+ VSS zcal
.csparam vddc={vdd}

* rtrim 0, 8, ..., 56 and 63
* smaller gmin steps (a factor of 3 rather than 10) fail less often and save Newton iterations at every operating point
.control
set num_threads=1
option klu noopiter gminfactor=3
foreach code 0 8 16 24 32 40 48 56 63
  let k = 0
  while k < 6
    let bit = floor($code / 2^k) - 2 * floor($code / 2^(k + 1))
    let level = vddc * bit
    alter vrtrim$&k dc = $&level
    let k = k + 1
  end
  op
  let rcalv = v(rcal)
  let reft = v(xzcal.reft1)
  let rep = v(xzcal.rep1)
  echo trim $code $&rcalv $&reft $&rep
  destroy all
end
.endc
.end
