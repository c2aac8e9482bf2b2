* tellen-drive model: driver output resistance per side against cal, amp 7, post 0, both static levels, 50 ohm far-end load
.param rtrim=32 amp=7 post=0 temps=1 temp1=25 temp2=25 temp3=25

.include $ROOT/spice/codes.sp
.include $ROOT/spice/output_stage.sp

vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvdddrv VDDDRV 0 {vdd}
vvss VSS 0 0

* cal bits from kit buffers whose inputs the control loop sets
vcal7 lcal7 0 0
vcal6 lcal6 0 0
vcal5 lcal5 0 0
vcal4 lcal4 0 0
vcal3 lcal3 0 0
vcal2 lcal2 0 0
vcal1 lcal1 0 0
vcal0 lcal0 0 0
xbcal7 lcal7 VSS VSS VDDD VDDD cal7 sky130_fd_sc_hd__buf_1
xbcal6 lcal6 VSS VSS VDDD VDDD cal6 sky130_fd_sc_hd__buf_1
xbcal5 lcal5 VSS VSS VDDD VDDD cal5 sky130_fd_sc_hd__buf_1
xbcal4 lcal4 VSS VSS VDDD VDDD cal4 sky130_fd_sc_hd__buf_1
xbcal3 lcal3 VSS VSS VDDD VDDD cal3 sky130_fd_sc_hd__buf_1
xbcal2 lcal2 VSS VSS VDDD VDDD cal2 sky130_fd_sc_hd__buf_1
xbcal1 lcal1 VSS VSS VDDD VDDD cal1 sky130_fd_sc_hd__buf_1
xbcal0 lcal0 VSS VSS VDDD VDDD cal0 sky130_fd_sc_hd__buf_1

xamp amp2 amp1 amp0 VDDD VSS code3 value={amp}
xpost post3 post2 post1 post0 VDDD VSS code4 value={post}
xidle idle VDDD VSS code1 value=0
xrtrim rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 VDDD VSS code6 value={rtrim}

* static data into both CMOS-to-CML stages through a kit buffer
vdata ldata 0 {vdd}
xbdata ldata VSS VSS VDDD VDDD data sky130_fd_sc_hd__buf_2

xbias ib_e2c ib_o2c ib_pdm ib_pdp ib_dac VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VSS bias_ref
xmain data MAINP MAINN ib_e2c VDDA VDDD VSS cmos2cml
xpost data POSTP POSTN ib_o2c VDDA VDDD VSS cmos2cml
xout MAINP MAINN POSTP POSTN amp2 amp1 amp0 post3 post2 post1 post0 idle
+ rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ ib_pdm ib_pdp ib_dac DRVP DRVN VDDA VDDD VDDDRV VSS tx_output

* current into the P driver pin, and the 10 MHz probe at the P pad. The N side is the P side's
* mirror image at the other data level, since this run has no mismatch.
vsensep PADP DRVP 0
vsensen PADN DRVN 0
iprobe 0 PADP dc 0 ac 1

* far-end load: 50 ohm a side to a decoupled centre tap, pad capacitance at the pins
cpadp PADP VSS 200f
cpadn PADN VSS 200f
rloadp PADP tap 50
rloadn PADN tap 50
ctap tap VSS 100p
.csparam vddc={vdd} temps={temps} temp1={temp1} temp2={temp2} temp3={temp3}

* cal samples: fine 0 and 63 of every coarse value, at up to three temperatures
* smaller gmin steps (a factor of 3 rather than 10) fail less often and save Newton iterations at every operating point
.control
set num_threads=1
option klu noopiter gminfactor=3
let index = 1
while index <= temps
  let temp = temp1
  if index = 2
    let temp = temp2
  end
  if index = 3
    let temp = temp3
  end
  option temp = $&temp
  foreach coarse 0 1 2 3
    foreach fine 0 63
      let code = 64 * $coarse + $fine
      let k = 0
      while k < 8
        let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
        let level = vddc * bit
        alter vcal$&k dc = $&level
        let k = k + 1
      end
      foreach state 1 0
        let level = vddc * $state
        alter vdata dc = $&level
        ac lin 1 10meg 10meg
        let rout = 1 / real(i(vsensep) / v(padp))
        set routv = "$&rout"
        destroy all
        echo rout $&temp $&code $state $routv
      end
    end
  end
  let index = index + 1
end
.endc
.end
