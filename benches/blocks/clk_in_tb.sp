clk_in testbench: duty against dcc at 50 % and 45 % input duty
* clk_in drives its real load, two clk_buf, and those drive 22 latch clock pairs (the lane's CML clock load)

Vdd vdda 0 {vdd}
Vss vss 0 0
Ibias vdda iref 150u

* 2 GHz source, 30 ps edges, 0.8 V open-circuit swing per side, 50 ohm per side
Vsourcep sourcep 0 PULSE({vdd-0.6} {vdd+0.2} 0 30p 30p 220p 500p)
Vsourcen sourcen 0 PULSE({vdd+0.2} {vdd-0.6} 0 30p 30p 220p 500p)
Rsourcep sourcep clkp 50
Rsourcen sourcen clkn 50

Vdcc5 dcc5 0 0
Vdcc4 dcc4 0 0
Vdcc3 dcc3 0 0
Vdcc2 dcc2 0 0
Vdcc1 dcc1 0 0
Vdcc0 dcc0 0 0

.include $ROOT/spice/clockpath.sp
xpath clkp clkn dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 ckp ckn iref vdda vss clock_path

* clock load of the lane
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
Iload18 vdda iload18 50u
xload18 vdda level ckp ckn lp18 ln18 iload18 vdda vss cml_latch
Iload19 vdda iload19 50u
xload19 vdda level ckp ckn lp19 ln19 iload19 vdda vss cml_latch
Iload20 vdda iload20 50u
xload20 vdda level ckp ckn lp20 ln20 iload20 vdda vss cml_latch
Iload21 vdda iload21 50u
xload21 vdda level ckp ckn lp21 ln21 iload21 vdda vss cml_latch
Iload22 vdda iload22 50u
xload22 vdda level ckp ckn lp22 ln22 iload22 vdda vss cml_latch


.control
set num_threads=1
set norefvalue
set summary = ( )
let vhigh = @vdd[dc]
let lowp = vhigh - 0.6
let highp = vhigh + 0.2
foreach duty 0.5 0.45
  foreach code -32 0 31
    let word = $code
    if word lt 0
      let word = word + 64
    end
    let v5 = vhigh * (floor(word / 32) - 2 * floor(word / 64))
    let v4 = vhigh * (floor(word / 16) - 2 * floor(word / 32))
    let v3 = vhigh * (floor(word / 8) - 2 * floor(word / 16))
    let v2 = vhigh * (floor(word / 4) - 2 * floor(word / 8))
    let v1 = vhigh * (floor(word / 2) - 2 * floor(word / 4))
    let v0 = vhigh * (word - 2 * floor(word / 2))
    alter vdcc5 dc = $&v5
    alter vdcc4 dc = $&v4
    alter vdcc3 dc = $&v3
    alter vdcc2 dc = $&v2
    alter vdcc1 dc = $&v1
    alter vdcc0 dc = $&v0
    let width = $duty * 500e-12 - 30e-12
    alter @vsourcep[pulse] = [ $&lowp $&highp 0 30p 30p $&width 500p ]
    alter @vsourcen[pulse] = [ $&highp $&lowp 0 30p 30p $&width 500p ]
    tran 1p 10n
    let inner = v(xpath.ckinp) - v(xpath.ckinn)
    let outer = v(ckp) - v(ckn)
    meas tran inner_rise1 when inner=0 rise=8
    meas tran inner_rise2 when inner=0 rise=18
    meas tran inner_fall1 when inner=0 fall=8
    meas tran inner_fall2 when inner=0 fall=18
    meas tran outer_rise1 when outer=0 rise=8
    meas tran outer_rise2 when outer=0 rise=18
    meas tran outer_fall1 when outer=0 fall=8
    meas tran outer_fall2 when outer=0 fall=18
    let period = (inner_rise2 - inner_rise1) / 10
    let duty_in = 50 * (inner_fall1 - inner_rise1 + inner_fall2 - inner_rise2) / period
    let duty_out = 50 * (outer_fall1 - outer_rise1 + outer_fall2 - outer_rise2) / period
    let input_pct = $duty * 100
    set summary = ( $summary "input_duty_pct $&input_pct dcc $code clk_in_duty_pct $&duty_in buffer_duty_pct $&duty_out" )
  end
end
foreach entry $summary
  echo "RESULT $entry"
end
.endc
.end
