tellen-drive driver_step: far-end step at minimum amplitude through the bond wires
* The output stage as the lane has it (bias_ref, both cmos2cml, tx_output), the pads straight into
* the far-end termination with no line. The operating point is a long run of zeros.
.include $ROOT/spice/output_stage.sp
.include $ROOT/spice/codes.sp
.param lbond=1.2n cpad=200f rfar=50 cfar=250f ctap=100p
.param rtrim_code=31 cal_code=81 amp_code=0
.param tstep=0.5n tstop=4n ui=250p tedge=30p tmax=5p
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tmax={tmax}

vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvdddrv VDDDRV 0 {vdd}
vvss VSS 0 0

* bias_ref, one 50 uA output to each block; the two outputs for zcal into diodes as zcal takes them
xbias ib_e2c ib_o2c ib_pdm ib_pdp ib_dac ib_dacz ib_zcal
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSS bias_ref
xload0 ib_dacz ib_dacz VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload1 ib_zcal ib_zcal VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1

* codes: calibrated rtrim and cal, post 0, idle 0
xamp amp2 amp1 amp0 VDDD VSS code3 value={amp_code}
xpost post3 post2 post1 post0 VDDD VSS code4 value=0
xidle idle VDDD VSS code1 value=0
xrtrim rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 VDDD VSS code6 value={rtrim_code}
xcal cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 VDDD VSS code8 value={cal_code}

* data: zeros, then ones from tstep; the post tap's stream one UI later, both through kit buffers
vdatam datam_src 0 pwl(0 0 {tstep} 0 {tstep + tedge} {vdd})
vdatap datap_src 0 pwl(0 0 {tstep + ui} 0 {tstep + ui + tedge} {vdd})
xbufm datam_src VSS VSS VDDD VDDD datam sky130_fd_sc_hd__buf_2
xbufp datap_src VSS VSS VDDD VDDD datap sky130_fd_sc_hd__buf_2
xmain datam MAINP MAINN ib_e2c VDDA VDDD VSS cmos2cml
xpostc datap POSTP POSTN ib_o2c VDDA VDDD VSS cmos2cml

xout MAINP MAINN POSTP POSTN amp2 amp1 amp0 post3 post2 post1 post0 idle
+ rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ ib_pdm ib_pdp ib_dac PADP PADN VDDA VDDD VDDDRV VSS tx_output

* pads: pad and ESD capacitance, then the bond wires. The followers' p-well junction of the
* return-loss deck is left out: with KLU the kit's pw2dn diode took the run from 8 to 78 CPU s.
cpadp PADP VSS {cpad}
cpadn PADN VSS {cpad}
lbondp PADP FARP {lbond}
lbondn PADN FARN {lbond}

* far-end termination
rfarp FARP tap {rfar}
rfarn FARN tap {rfar}
cfarp FARP VSS {cfar}
cfarn FARN VSS {cfar}
ctapv tap VSS {ctap}

.control
set num_threads=1
option klu
echo step $&tstep $&tstop
tran 1p $&tstop 0 $&tmax
let vfar = v(farp) - v(farn)
wrdata step.txt vfar
echo finished
rusage cputime
.endc
.end
