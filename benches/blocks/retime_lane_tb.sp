retime lane testbench: the retime chain as tx_lane biases, clocks, feeds and loads it, PRBS7 at 4 Gb/s

.param rphase=0
* data phase: stage 1 at RPHASE 0 samples about 190 ps after a data change
.param data_delay=170p
.param stop=46n
.csparam stop={stop}

.include $ROOT/spice/supply.sp
.include $ROOT/spice/clockpath.sp
.include $ROOT/spice/retime.sp
.include $ROOT/benches/blocks/retime_lane_data.sp

* supply at the package pins
vvdda vdda_pkg 0 {vdd}
vvddd vddd_pkg 0 {vdd}
vvdddrv vdddrv_pkg 0 {vdd}
vvss vss_pkg 0 0
xsupply vdda_pkg vddd_pkg vdddrv_pkg vss_pkg vdda vddd vdddrv vss supply_net

* bias, leaves as in tx_lane
xbias ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret
+ ib_ret ib_ret ib_clk ib_clk ib_clk ib_c2c ib_e2c ib_o2c ib_pdm ib_pdp ib_dac ib_dacz ib_zcal ib_duty
+ ib_phase vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vss bias_ref
vsenseret ib_ret iref_ret 0

* input devices of bias_dac (two copies) and zcal on their leaves
xdacload ib_dac ib_dac vss vss sky130_fd_pr__nfet_01v8 L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdaczload ib_dacz ib_dacz vss vss sky130_fd_pr__nfet_01v8 L=8 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xzcalload ib_zcal ib_zcal vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 GHz bench clock through 50 ohm, 0.8 V open-circuit swing a side around VDDA - 0.2 V, 40 ps edges
vclkp clkp_src 0 pulse({vdd - 0.6} {vdd + 0.2} 0 40p 40p 210p 500p)
vclkn clkn_src 0 pulse({vdd + 0.2} {vdd - 0.6} 0 40p 40p 210p 500p)
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* clock path at dcc 0 and every block on its net
xclock clkp clkn vss vss vss vss vss vss ckp ckn ib_clk vdda vss clock_path
xc2c ckp ckn ck2g ib_c2c vdda vddd vss cml2cmos
xdivload ck2g vss vss vddd vddd ck2gb sky130_fd_sc_hd__inv_1
xduty ckp ckn vss vss duty_hi ib_duty vdda vddd vss duty_det
xphase vss ckp ckn early ib_phase vdda vddd vss phase_det

* EVEN and ODD through two kit inverters each, as from the tree, then cmos2cml
revensource evensource evenin 1k
xevendrive1 evenin vss vss vddd vddd evenb sky130_fd_sc_hd__inv_2
xevendrive2 evenb vss vss vddd vddd even sky130_fd_sc_hd__inv_2
roddsource oddsource oddin 1k
xodddrive1 oddin vss vss vddd vddd oddb sky130_fd_sc_hd__inv_2
xodddrive2 oddb vss vss vddd vddd odd sky130_fd_sc_hd__inv_2
xe2c even ep en ib_e2c vdda vddd vss cmos2cml
xo2c odd op on ib_o2c vdda vddd vss cmos2cml

* stage-1 clock select, static
vrphase rphasesource 0 {rphase * vdd}
rrphase rphasesource rphase 1k

xretime ep en op on ckp ckn rphase mainp mainn postp postn iref_ret vdda vddd vss retime

* pre-drivers on MAIN and POST, post inputs crossed as in tx_output
xpdmain mainp mainn mp mn ib_pdm vdda vss predrv
xpdpost postn postp pp pn ib_pdp vdda vss predrv

.control
set num_threads=1
option noinit klu
tran 2p $&stop 0 5p
let main = v(mainp) - v(mainn)
let post = v(postp) - v(postn)
let even = v(ep) - v(en)
let odd = v(op) - v(on)
let select = v(xretime.cksp) - v(xretime.cksn)
let pins = v(ckp) - v(ckn)
foreach node even1 odd1 even2 odd2 evenl oddl oddlh evenlh oddlhl
  let {$node} = v(xretime.{$node}p) - v(xretime.{$node}n)
end
let iref = i(vsenseret)
set wr_vecnames
wrdata retime_lane.txt main post even odd select pins even1 odd1 even2 odd2 evenl oddl oddlh evenlh oddlhl iref
shell python3 $ROOT/benches/blocks/retime_lane.py check retime_lane.txt
* a checker that fails must fail the run, since ngspice itself ends well
if $shellstatus ne 0
  echo retime_lane: the checker failed
  quit 1
end
.endc
.end
