* tellen-drive model: main and post tap pulse responses of the transistor output stage into the channel
.param amp=7 post=6 rtrim=32 cal=128 lbond=1.2n
.param stop=19n tstep=10p step_stop=3n drv_step=50m
.csparam stop={stop} tstep={tstep} step_stop={step_stop} drv_level={vdd + drv_step} vddc={vdd}

.include $ROOT/spice/supply.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/output_stage.sp
.include $ROOT/spice/codes.sp

* supply at the package pins; a second run moves VDDDRV alone by drv_step for the delay sensitivity
vvdda vdda_pkg 0 {vdd}
vvddd vddd_pkg 0 {vdd}
vvdddrv vdddrv_pkg 0 {vdd}
vvss vss_pkg 0 0
xsupply vdda_pkg vddd_pkg vdddrv_pkg vss_pkg VDDA VDDD VDDDRV VSS supply_net

xamp amp2 amp1 amp0 VDDD VSS code3 value={amp}
xpost post3 post2 post1 post0 VDDD VSS code4 value={post}
xidle idle VDDD VSS code1 value=0
xrtrim rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 VDDD VSS code6 value={rtrim}
xcal cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 VDDD VSS code8 value={cal}

* main and post bit streams: CMOS levels with 40 ps edges from the generated stimulus, through
* 1 k and a kit buffer into each CMOS-to-CML stage. vmainhold lifts the main stream for one
* operating point, which gives the far-end level with main high and post low.
.include stimulus.sp
vmainhold main_hold main_src 0
rmain main_hold main_in 1k
rpost post_src post_in 1k
xbmain main_in VSS VSS VDDD VDDD main_d sky130_fd_sc_hd__buf_2
xbpost post_in VSS VSS VDDD VDDD post_d sky130_fd_sc_hd__buf_2

xbias ib_e2c ib_o2c ib_pdm ib_pdp ib_dac VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VSS bias_ref
xmain main_d MAINP MAINN ib_e2c VDDA VDDD VSS cmos2cml
xpost post_d POSTP POSTN ib_o2c VDDA VDDD VSS cmos2cml
xout MAINP MAINN POSTP POSTN amp2 amp1 amp0 post3 post2 post1 post0 idle
+ rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ ib_pdm ib_pdp ib_dac PADP PADN VDDA VDDD VDDDRV VSS tx_output
xchannel PADP PADN FARP FARN VSS channel lbond={lbond}

* smaller gmin steps (a factor of 3 rather than 10) fail less often and save Newton iterations at every operating point
.control
set num_threads=1
option noinit klu noopiter gminfactor=3
alter vmainhold dc = $&vddc
op
let level = v(farp) - v(farn)
echo "static_main_high = $&level"
destroy all
alter vmainhold dc = 0
tran 2p $&stop 0 $&tstep
wrdata pulse.txt v(FARP) v(FARN) v(PADP) v(PADN) v(VDDDRV) v(VSS) v(main_in) v(post_in)
destroy all
alter vvdddrv dc = $&drv_level
tran 2p $&step_stop 0 $&tstep
wrdata pulse_rail.txt v(PADP) v(PADN) v(VDDDRV) v(VSS) v(main_in)
.endc
.end
