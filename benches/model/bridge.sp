* tellen-drive model: zcal bridge against cal in both SWAP states, RCAL open
.param rtrim=32 temps=1 temp1=25 temp2=25 temp3=25

.include $ROOT/spice/codes.sp

vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvdddrv VDDDRV 0 {vdd}
vvss VSS 0 0

* cal and SWAP bits from kit buffers whose inputs the control loop sets
vcal7 lcal7 0 0
vcal6 lcal6 0 0
vcal5 lcal5 0 0
vcal4 lcal4 0 0
vcal3 lcal3 0 0
vcal2 lcal2 0 0
vcal1 lcal1 0 0
vcal0 lcal0 0 0
vswap lswap 0 0
xbcal7 lcal7 VSS VSS VDDD VDDD cal7 sky130_fd_sc_hd__buf_1
xbcal6 lcal6 VSS VSS VDDD VDDD cal6 sky130_fd_sc_hd__buf_1
xbcal5 lcal5 VSS VSS VDDD VDDD cal5 sky130_fd_sc_hd__buf_1
xbcal4 lcal4 VSS VSS VDDD VDDD cal4 sky130_fd_sc_hd__buf_1
xbcal3 lcal3 VSS VSS VDDD VDDD cal3 sky130_fd_sc_hd__buf_1
xbcal2 lcal2 VSS VSS VDDD VDDD cal2 sky130_fd_sc_hd__buf_1
xbcal1 lcal1 VSS VSS VDDD VDDD cal1 sky130_fd_sc_hd__buf_1
xbcal0 lcal0 VSS VSS VDDD VDDD cal0 sky130_fd_sc_hd__buf_1
xbswap lswap VSS VSS VDDD VDDD swap sky130_fd_sc_hd__buf_1

xrtrim rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 VDDD VSS code6 value={rtrim}
xzcmpclk zcmpclk VDDD VSS code1 value=0
* RCAL pad open in mission mode: zcal's own pull-up holds it
ccal RCAL VSS 2p

xbias ib_zcal ib_dacz VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VSS bias_ref
xdacz cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 ib_dacz ICALR VDDA VDDA VDDD VSS bias_dac
xzcal ICALR rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 swap zcmpclk RCAL ZCMP ib_zcal VDDA VDDD VDDDRV
+ VSS zcal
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
  foreach swap 0 1
    let level = vddc * $swap
    alter vswap dc = $&level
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
        op
        let rep1 = v(xzcal.rep1)
        let rep2 = v(xzcal.rep2)
        let reft1 = v(xzcal.reft1)
        let reft2 = v(xzcal.reft2)
        echo bridge $&temp $swap $&code $&rep1 $&rep2 $&reft1 $&reft2
        destroy all
      end
    end
  end
  let index = index + 1
end
.endc
.end
