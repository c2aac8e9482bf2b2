phase_det testbench: EARLY against the delay of CK1G over one 500 ps period
* The 2 GHz clock comes through clock_path and carries the lane's clock load (phase_det and 17 latch
* clock pairs). CK1G is a 1 GHz CMOS clock through two kit inverters, as from the divider.

Vdd vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* 2 GHz source, 30 ps edges, 50 ohm per side
Vsourcep sourcep 0 PULSE({vdd-0.6} {vdd+0.2} 0 30p 30p 220p 500p)
Vsourcen sourcen 0 PULSE({vdd+0.2} {vdd-0.6} 0 30p 30p 220p 500p)
Rsourcep sourcep clkp 50
Rsourcen sourcen clkn 50
.include $ROOT/spice/clockpath.sp
xpath clkp clkn vss vss vss vss vss vss ckp ckn irefclock vdda vss clock_path
Iclock vdda irefclock 150u

* rest of the clock load
Vlevel level 0 {vdd-0.4}
Iload1 vdda iload1 50u
xload1 vdda level ckp ckn lp1 ln1 iload1 vdda vss cml_latch
Iload2 vdda iload2 50u
xload2 vdda level ckp ckn lp2 ln2 iload2 vdda vss cml_latch
Iload3 vdda iload3 50u
xload3 vdda level ckp ckn lp3 ln3 iload3 vdda vss cml_latch
Iload4 vdda iload4 50u
xload4 vdda level ckp ckn lp4 ln4 iload4 vdda vss cml_latch
Iload5 vdda iload5 50u
xload5 vdda level ckp ckn lp5 ln5 iload5 vdda vss cml_latch
Iload6 vdda iload6 50u
xload6 vdda level ckp ckn lp6 ln6 iload6 vdda vss cml_latch
Iload7 vdda iload7 50u
xload7 vdda level ckp ckn lp7 ln7 iload7 vdda vss cml_latch
Iload8 vdda iload8 50u
xload8 vdda level ckp ckn lp8 ln8 iload8 vdda vss cml_latch
Iload9 vdda iload9 50u
xload9 vdda level ckp ckn lp9 ln9 iload9 vdda vss cml_latch
Iload10 vdda iload10 50u
xload10 vdda level ckp ckn lp10 ln10 iload10 vdda vss cml_latch
Iload11 vdda iload11 50u
xload11 vdda level ckp ckn lp11 ln11 iload11 vdda vss cml_latch
Iload12 vdda iload12 50u
xload12 vdda level ckp ckn lp12 ln12 iload12 vdda vss cml_latch
Iload13 vdda iload13 50u
xload13 vdda level ckp ckn lp13 ln13 iload13 vdda vss cml_latch
Iload14 vdda iload14 50u
xload14 vdda level ckp ckn lp14 ln14 iload14 vdda vss cml_latch
Iload15 vdda iload15 50u
xload15 vdda level ckp ckn lp15 ln15 iload15 vdda vss cml_latch
Iload16 vdda iload16 50u
xload16 vdda level ckp ckn lp16 ln16 iload16 vdda vss cml_latch
Iload17 vdda iload17 50u
xload17 vdda level ckp ckn lp17 ln17 iload17 vdda vss cml_latch

* 1 GHz CMOS clock, delay set by the sweep
Vck1g ck1gsource 0 PULSE(0 {vdd} 0 40p 40p 460p 1000p)
xdrive1 ck1gsource vss vss vddd vddd ck1gb sky130_fd_sc_hd__inv_4
xdrive2 ck1gb vss vss vddd vddd ck1g sky130_fd_sc_hd__inv_4
* estimated wire load
cwire ck1g vss 10f

Idetector vdda irefdetector 50u
xdetector ck1g ckp ckn early irefdetector vdda vddd vss phase_det
xsequencer early vss vss vddd vddd earlyb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set norefvalue
set summary = ( )
let vhigh = @vdd[dc]
let step = 0
while step lt 8
  let start = 1.035n + step * 62.5p
  alter @vck1g[pulse] = [ 0 $&vhigh $&start 40p 40p 460p 1000p ]
  tran 2p 9n
  let clock = v(ckp) - v(ckn)
  let sampling = v(xdetector.ckps) - v(xdetector.ckns)
  let replica = v(xdetector.rp) - v(xdetector.rn)
  let delayed = v(xdetector.xp) - v(xdetector.xn)
  let half = vhigh / 2
  meas tran ck1g_edge when v(ck1g)=$&half rise=6
  meas tran clock_edge when clock=0 rise=1 td=7n
  meas tran sampling_edge when sampling=0 rise=1 td=7n
  meas tran replica_edge when replica=0 cross=1 td=7n
  meas tran ck1g_fall when v(ck1g)=$&half fall=1 td=7n
  meas tran replica_fall when replica=0 cross=1 td=$&ck1g_fall
  meas tran delayed_fall when delayed=0 cross=1 td=$&replica_fall
  meas tran early_min min v(early) from=5n to=9n
  meas tran early_max max v(early) from=5n to=9n
  let delay_ps = 1e12 * (ck1g_edge - clock_edge + 2000p - 500p * floor((ck1g_edge - clock_edge + 2000p) / 500p))
  let offset = replica_edge - sampling_edge + 2250p
  let transition_ps = 1e12 * (offset - 500p * floor(offset / 500p) - 250p)
  let early = (early_min gt half) + 0.5 * ((early_min lt half) & (early_max gt half))
  let lag = sampling_edge - clock_edge + 1000p
  let select_ps = 1e12 * (lag - 500p * floor(lag / 500p))
  let replica_ps = 1e12 * (replica_fall - ck1g_fall)
  let added_ps = 1e12 * (delayed_fall - replica_fall)
  set summary = ( $summary "ck1g_delay_ps $&delay_ps replica_transition_vs_sampling_ps $&transition_ps early $&early replica_delay_ps $&replica_ps added_delay_ps $&added_ps select_copy_delay_ps $&select_ps" )
  let step = step + 1
end
foreach entry $summary
  echo "RESULT $entry"
end
.endc
.end
