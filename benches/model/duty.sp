* tellen-drive model: duty at the main mux clock pins at two dcc codes, and EARLY, in one run
.param dcc_first=-16 dcc_second=16 switch=4n stop=12n
.param period=500p edge=30p

.include $ROOT/spice/divider.sp
.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/retime.sp
.include $ROOT/spice/supply.sp
.include $ROOT/spice/codes.sp
.include $ROOT/benches/clock/clock_net.sp
.csparam stop={stop}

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

* reset pin: low at the operating point, a 200 ps pulse, released at 3 ns
vrst rst_src 0 pwl(0 0 100p 0 200p {vdd} 300p {vdd} 400p 0 3n 0 3.1n {vdd})
rrst rst_src RSTB_PAD 1k

* dcc steps from dcc_first to dcc_second at `switch`: each bit's kit buffer input moves in 50 ps
.func dccbit(code, bit) {floor((code < 0 ? code + 64 : code) / 2**bit) - 2 * floor((code < 0 ? code + 64 : code) / 2**(bit + 1))}
vdcc5 ldcc5 0 pwl(0 {vdd * dccbit(dcc_first, 5)} {switch} {vdd * dccbit(dcc_first, 5)} {switch + 50p} {vdd * dccbit(dcc_second, 5)})
vdcc4 ldcc4 0 pwl(0 {vdd * dccbit(dcc_first, 4)} {switch} {vdd * dccbit(dcc_first, 4)} {switch + 50p} {vdd * dccbit(dcc_second, 4)})
vdcc3 ldcc3 0 pwl(0 {vdd * dccbit(dcc_first, 3)} {switch} {vdd * dccbit(dcc_first, 3)} {switch + 50p} {vdd * dccbit(dcc_second, 3)})
vdcc2 ldcc2 0 pwl(0 {vdd * dccbit(dcc_first, 2)} {switch} {vdd * dccbit(dcc_first, 2)} {switch + 50p} {vdd * dccbit(dcc_second, 2)})
vdcc1 ldcc1 0 pwl(0 {vdd * dccbit(dcc_first, 1)} {switch} {vdd * dccbit(dcc_first, 1)} {switch + 50p} {vdd * dccbit(dcc_second, 1)})
vdcc0 ldcc0 0 pwl(0 {vdd * dccbit(dcc_first, 0)} {switch} {vdd * dccbit(dcc_first, 0)} {switch + 50p} {vdd * dccbit(dcc_second, 0)})
xbdcc5 ldcc5 VSS VSS VDDD VDDD dcc5 sky130_fd_sc_hd__buf_1
xbdcc4 ldcc4 VSS VSS VDDD VDDD dcc4 sky130_fd_sc_hd__buf_1
xbdcc3 ldcc3 VSS VSS VDDD VDDD dcc3 sky130_fd_sc_hd__buf_1
xbdcc2 ldcc2 VSS VSS VDDD VDDD dcc2 sky130_fd_sc_hd__buf_1
xbdcc1 ldcc1 VSS VSS VDDD VDDD dcc1 sky130_fd_sc_hd__buf_1
xbdcc0 ldcc0 VSS VSS VDDD VDDD dcc0 sky130_fd_sc_hd__buf_1

* chop low, comparator clock parked, rphase 0
xchop chop VDDD VSS code1 value=0
xdcmpclk dcmpclk VDDD VSS code1 value=0
xrphase rphase VDDD VSS code1 value=0

xnet CLKP CLKN RSTB_PAD dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop dcmpclk rphase CKP CKN DUTY_HI EARLY
+ VDDA VDDD VSS clock_net

* smaller gmin steps (a factor of 3 rather than 10) fail less often and save Newton iterations at every operating point
.control
set num_threads=1
option noinit klu gminfactor=3
tran 2p $&stop 0 10p
wrdata duty.txt v(CKP) v(CKN) v(EARLY) v(dcc5)
.endc
.end
