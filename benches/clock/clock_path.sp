* tellen-drive clock path with its real loads: duty at the mux clock pins and EARLY
.param dcc=0 duty_in=50 chop=0 rphase=0 stop=12n tstep=5p
.param period=500p edge=30p settle=2n
.csparam stop={stop} tstep={tstep} period={period} settle={settle} vdd={vdd}

.include $ROOT/spice/divider.sp
.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/retime.sp
.include $ROOT/spice/supply.sp
.include $ROOT/spice/codes.sp
.include $ROOT/benches/clock/clock_net.sp

* supply at the package pins
vvdda vdda_pkg 0 {vdd}
vvddd vddd_pkg 0 {vdd}
vvdddrv vdddrv_pkg 0 {vdd}
vvss vss_pkg 0 0
xsupply vdda_pkg vddd_pkg vdddrv_pkg vss_pkg VDDA VDDD VDDDRV VSS supply_net

* 2 GHz bench clock through 50 ohm, 0.8 V open-circuit swing a side around VDDA - 0.2 V
* CLKP is high for duty_in percent of the period, taken between the differential crossings.
vclkp clkp_src 0 pulse({vdd - 0.6} {vdd + 0.2} 0 {edge} {edge} {duty_in / 100 * period - edge} {period})
vclkn clkn_src 0 pulse({vdd + 0.2} {vdd - 0.6} 0 {edge} {edge} {duty_in / 100 * period - edge} {period})
rclkp clkp_src CLKP 50
rclkn clkn_src CLKN 50

* reset pin: low at the operating point, a 200 ps pulse, released at 3 ns
vrst rst_src 0 pwl(0 0 100p 0 200p {vdd} 300p {vdd} 400p 0 3n 0 3.1n {vdd})
rrst rst_src RSTB_PAD 1k

* codes, comparator clock parked
xdcc dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 VDDD VSS code6 value={dcc < 0 ? dcc + 64 : dcc}
xchop chop VDDD VSS code1 value={chop}
xdcmpclk dcmpclk VDDD VSS code1 value=0
xrphase rphase VDDD VSS code1 value={rphase}

xnet CLKP CLKN RSTB_PAD dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop dcmpclk rphase CKP CKN DUTY_HI EARLY
+ VDDA VDDD VSS clock_net

.control
set num_threads=1
option noinit klu
tran 2p $&stop 0 $&tstep
wrdata clock.txt v(CKP) v(CKN) v(xnet.xclock.ckinp) v(xnet.xclock.ckinn) v(EARLY) v(DUTY_HI)

* duty over whole periods from settle to 0.3 ns before the end
let periods = floor((stop - settle - 0.3n) / period) - 1
let mux = v(CKP) - v(CKN)
let input = v(xnet.xclock.ckinp) - v(xnet.xclock.ckinn)
let k = 1
let high_mux = 0
let high_input = 0
while k le periods
  meas tran rise_mux when mux=0 rise=$&k td=$&settle
  meas tran fall_mux when mux=0 fall=1 td=$&rise_mux
  let high_mux = high_mux + fall_mux - rise_mux
  meas tran rise_input when input=0 rise=$&k td=$&settle
  meas tran fall_input when input=0 fall=1 td=$&rise_input
  let high_input = high_input + fall_input - rise_input
  let k = k + 1
end
meas tran first_mux when mux=0 rise=1 td=$&settle
meas tran last_mux when mux=0 rise=$&k td=$&settle
meas tran first_input when input=0 rise=1 td=$&settle
meas tran last_input when input=0 rise=$&k td=$&settle
let duty_mux = 100 * high_mux / (last_mux - first_mux)
let duty_clk_in = 100 * high_input / (last_input - first_input)

* EARLY over the last 2 ns
let window = stop - 2n
meas tran early_low min v(EARLY) from=$&window to=$&stop
meas tran early_high max v(EARLY) from=$&window to=$&stop
let early = early_low gt (vdd / 2)
let early_steady = (early_low gt (vdd / 2)) | (early_high lt (vdd / 2))

echo "duty_mux_pct = $&duty_mux"
echo "duty_clk_in_pct = $&duty_clk_in"
echo "early = $&early"
echo "early_steady = $&early_steady"
.endc
.end
