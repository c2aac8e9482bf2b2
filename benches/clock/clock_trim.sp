* tellen-drive clock bench: duty trim from a 45 % and a 55 % input in one mismatch draw
* Every stimulus below is a placeholder: tellen.clock writes each run's schedule with alter.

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

* 2 GHz bench clock through 50 ohm, written edge by edge
vclkp clkp_src 0 pwl(0 {vdd - 0.6} 1 {vdd - 0.6})
vclkn clkn_src 0 pwl(0 {vdd + 0.2} 1 {vdd + 0.2})
rclkp clkp_src CLKP 50
rclkn clkn_src CLKN 50

* reset pin: low at the operating point, a 200 ps pulse, released at 3 ns
vrst rst_src 0 pwl(0 0 100p 0 200p {vdd} 300p {vdd} 400p 0 3n 0 3.1n {vdd})
rrst rst_src RSTB_PAD 1k

* code and control pins from kit buffers
vdcc5 dcc5_level 0 pwl(0 0 1 0)
vdcc4 dcc4_level 0 pwl(0 0 1 0)
vdcc3 dcc3_level 0 pwl(0 0 1 0)
vdcc2 dcc2_level 0 pwl(0 0 1 0)
vdcc1 dcc1_level 0 pwl(0 0 1 0)
vdcc0 dcc0_level 0 pwl(0 0 1 0)
vchop chop_level 0 pwl(0 0 1 0)
vcmpclk cmpclk_level 0 pwl(0 0 1 0)
xbdcc5 dcc5_level VSS VSS VDDD VDDD dcc5 sky130_fd_sc_hd__buf_1
xbdcc4 dcc4_level VSS VSS VDDD VDDD dcc4 sky130_fd_sc_hd__buf_1
xbdcc3 dcc3_level VSS VSS VDDD VDDD dcc3 sky130_fd_sc_hd__buf_1
xbdcc2 dcc2_level VSS VSS VDDD VDDD dcc2 sky130_fd_sc_hd__buf_1
xbdcc1 dcc1_level VSS VSS VDDD VDDD dcc1 sky130_fd_sc_hd__buf_1
xbdcc0 dcc0_level VSS VSS VDDD VDDD dcc0 sky130_fd_sc_hd__buf_1
xbchop chop_level VSS VSS VDDD VDDD chop sky130_fd_sc_hd__buf_1
xbcmpclk cmpclk_level VSS VSS VDDD VDDD dcmpclk sky130_fd_sc_hd__buf_1
xrphase rphase VDDD VSS code1 value=0

xnet CLKP CLKN RSTB_PAD dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop dcmpclk rphase CKP CKN DUTY_HI EARLY
+ VDDA VDDD VSS clock_net

* detector filter held from the bench while hold is high: the comparator's own trip, and
* the filter started at its averages before a decision on the running clock
vhold hold 0 pwl(0 0 1 0)
vforcea force_a 0 pwl(0 0.9 1 0.9)
vforceb force_b 0 pwl(0 0.9 1 0.9)
sholda xnet.xduty.fa force_a hold 0 filter_hold
sholdb xnet.xduty.fb force_b hold 0 filter_hold
.model filter_hold sw vt=0.9 vh=0.1 ron=10 roff=1e14

.control
set num_threads=1
option noinit klu trtol=2
.endc
.end
