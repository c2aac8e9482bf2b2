* tellen-drive lane: PRBS7 from the RTL word source through the transistor lane and channel
.param amp=7 post=5 idle=0 rtrim=29 cal=97 cal_bridge=97 dcc=0 rphase=1 lbond=1.2n
.param stop=66.5n tstep=10p
.param period=500p edge=30p
.csparam stop={stop} tstep={tstep}

.include $ROOT/spice/divider.sp
.include $ROOT/spice/tree.sp
.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/retime.sp
.include $ROOT/spice/supply.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/output_stage.sp
.include $ROOT/spice/codes.sp
.include $ROOT/spice/lane.sp

* supply at the package pins
vvdda vdda_pkg 0 {vdd}
vvddd vddd_pkg 0 {vdd}
vvdddrv vdddrv_pkg 0 {vdd}
vvss vss_pkg 0 0
xsupply vdda_pkg vddd_pkg vdddrv_pkg vss_pkg VDDA VDDD VDDDRV VSS supply_net

* 2 GHz bench clock through 50 ohm, 0.8 V open-circuit swing a side around VDDA - 0.2 V
vclkp clkp_src 0 pulse({vdd - 0.6} {vdd + 0.2} 0 {edge} {edge} {period / 2 - edge} {period})
vclkn clkn_src 0 pulse({vdd + 0.2} {vdd - 0.6} 0 {edge} {edge} {period / 2 - edge} {period})
rclkp clkp_src CLKP 50
rclkn clkn_src CLKN 50

* reset pin
* Low at the operating point, so that the divider holds its clocks at clean levels there. A
* 200 ps pulse then gives the RTL's asynchronous resets the falling edge of a power-on reset.
vrst rst_src 0 pwl(0 0 100p 0 200p {vdd} 300p {vdd} 400p 0 500p 0 600p {vdd})
rrst rst_src RSTB_PAD 1k

* codes
xamp amp2 amp1 amp0 VDDD VSS code3 value={amp}
xpost post3 post2 post1 post0 VDDD VSS code4 value={post}
xidle idle VDDD VSS code1 value={idle}
xrtrim rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 VDDD VSS code6 value={rtrim}
xcal cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 VDDD VSS code8 value={cal}
xcalbridge cal_bridge7 cal_bridge6 cal_bridge5 cal_bridge4 cal_bridge3 cal_bridge2 cal_bridge1 cal_bridge0
+ VDDD VSS code8 value={cal_bridge}
xdcc dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 VDDD VSS code6 value={dcc < 0 ? dcc + 64 : dcc}
xrphase rphase VDDD VSS code1 value={rphase}
* comparators parked: the lane runs mission data with its codes frozen
xswap swap VDDD VSS code1 value=0
xzcmpclk zcmpclk VDDD VSS code1 value=0
xchop chop VDDD VSS code1 value=0
xdcmpclk dcmpclk VDDD VSS code1 value=0
* RCAL pad open in mission mode: zcal's own pull-up holds it

* RTL word source on the divider's clocks
abridge_in [CK250 CK125 RSTB] [ck250_d ck125_d rstb_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
aword [ck250_d ck125_d rstb_d]
+ [w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] word
.model word d_cosim simulation="ivlng" sim_args=["lane_word.vvp"] delay=300p
abridge_out [w15_d w14_d w13_d w12_d w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [W15 W14 W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

xlane W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 CLKP CLKN RSTB_PAD
+ amp2 amp1 amp0 post3 post2 post1 post0 idle rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 cal_bridge7 cal_bridge6 cal_bridge5 cal_bridge4 cal_bridge3
+ cal_bridge2 cal_bridge1 cal_bridge0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 rphase
+ swap zcmpclk chop dcmpclk RCAL
+ PADP PADN CK250 CK125 RSTB EARLY ZCMP DUTY_HI VDDA VDDD VDDDRV VSS tx_lane

xchannel PADP PADN FARP FARN 0 channel lbond={lbond}

.control
set num_threads=1
option noinit klu
tran 2p $&stop 0 $&tstep
wrdata lane.txt v(FARP) v(FARN) v(VDDDRV) v(VSS) i(vvdda) i(vvddd) i(vvdddrv) v(PADP) v(PADN)
wrdata retime.txt v(xlane.EP) v(xlane.EN) v(xlane.OP) v(xlane.ON) v(xlane.xretime.cksp) v(xlane.xretime.cksn) v(xlane.CKP) v(xlane.CKN)
+ v(xlane.MAINP) v(xlane.MAINN)
.endc
.end
