* clk_div testbench: CML 2 GHz clock through cml2cmos into the divider, tree and phase_det loads

.param vh={vdd} vl={vdd-0.4} tr=50p per=500p

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias_ref stand-in: 50 uA through a PMOS mirror into IREF
ibias bref 0 50u
xpb0 bref bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 iref bref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2 GHz CML clock, 0.4 V per side from VDDA, 1 kohm source like a CML load resistor
vckp ckps 0 pulse({vh} {vl} 0.1n {tr} {tr} {per/2-tr} {per})
vckn ckns 0 pulse({vl} {vh} 0.1n {tr} {tr} {per/2-tr} {per})
rckp ckps ckp 1k
rckn ckns ckn 1k

* reset from logic, released twice at different 2 GHz phases
vrst rsts 0 pwl(0 0 3.1n 0 3.15n {vdd} 26n {vdd} 26.05n 0 29.35n 0 29.4n {vdd})
rrst rsts rstp 1k
xrst1 rstp 0 0 vddd vddd rstn sky130_fd_sc_hd__inv_2
xrst2 rstn 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2

* current sensing per block
vsc2ca vdda vdda_c2c 0
vsc2cd vddd vddd_c2c 0
vsdiv vddd vddd_div 0
vstree vddd vddd_tree 0

xc2c ckp ckn ck2g iref vdda_c2c vddd_c2c 0 cml2cmos
xdiv ck2g rstb ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b vddd_div 0 clk_div

* loads: the serialiser tree with its data tied low, and a phase_det clock input stand-in
xtree 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ck1g ck1gb ck500 ck500b ck250 ck250b even odd vddd_tree 0 ser_tree
xpd ck1g 0 0 vddd vddd pdck sky130_fd_sc_hd__inv_4
* estimated wire load
cpd ck1g 0 5f
ceven even 0 10f
codd odd 0 10f
cpdck pdck 0 5f

.include $ROOT/spice/divider.sp
.include $ROOT/spice/tree.sp

.control
set num_threads=1
option klu
tran 2p 44n
let hv = 0.5*mean(v(vddd))

* frequency over 8 ns (one period at 125 MHz), duty of the first period, swing, all
* between the first release and the second reset
compose periods values 16 8 8 4 4 2 2 1 1
let i = 0
foreach name ck2g ck1g ck1gb ck500 ck500b ck250 ck250b ck125 ck125b
  let count = periods[i]
  let last = count + 1
  meas tran ta when v($name)=hv rise=1 from=8n
  meas tran tb when v($name)=hv rise=$&last from=8n
  meas tran tf when v($name)=hv fall=1 from=ta
  meas tran vmax max v($name) from=8n to=24n
  meas tran vmin min v($name) from=8n to=24n
  let freq_mhz = 1e-6*count/(tb - ta)
  let duty_pct = 100*(tf - ta)*count/(tb - ta)
  let i = i + 1
  echo "$name: freq_mhz = $&freq_mhz duty_pct = $&duty_pct vmin = $&vmin vmax = $&vmax"
end

* skew of each complementary pair: the bar clock's edge minus the true clock's opposite edge
meas tran s1 when v(ck1g)=hv rise=1 from=8n
let ws1 = s1 - 200e-12
meas tran s2 when v(ck1gb)=hv fall=1 from=ws1
meas tran s3 when v(ck1g)=hv fall=1 from=8n
let ws3 = s3 - 200e-12
meas tran s4 when v(ck1gb)=hv rise=1 from=ws3
meas tran s5 when v(ck500)=hv rise=1 from=8n
let ws5 = s5 - 200e-12
meas tran s6 when v(ck500b)=hv fall=1 from=ws5
meas tran s7 when v(ck500)=hv fall=1 from=8n
let ws7 = s7 - 200e-12
meas tran s8 when v(ck500b)=hv rise=1 from=ws7
meas tran s9 when v(ck250)=hv rise=1 from=8n
let ws9 = s9 - 200e-12
meas tran s10 when v(ck250b)=hv fall=1 from=ws9
meas tran s11 when v(ck250)=hv fall=1 from=8n
let ws11 = s11 - 200e-12
meas tran s12 when v(ck250b)=hv rise=1 from=ws11
let skew_1g_rise_ps = 1e12*(s2 - s1)
let skew_1g_fall_ps = 1e12*(s4 - s3)
let skew_500_rise_ps = 1e12*(s6 - s5)
let skew_500_fall_ps = 1e12*(s8 - s7)
let skew_250_rise_ps = 1e12*(s10 - s9)
let skew_250_fall_ps = 1e12*(s12 - s11)
print skew_1g_rise_ps skew_1g_fall_ps skew_500_rise_ps skew_500_fall_ps skew_250_rise_ps skew_250_fall_ps

* delay from the 2 GHz edge to each divided edge, for both releases: the second rising edge
* after release and the fall after it, each against the CK2G rising edge that launched it
let run = 1
repeat 2
  if run = 1
    let trel = 3.15n
  else
    let trel = 29.4n
  end
  meas tran tq when v(xdiv.q1)=hv rise=1 from=trel
  meas tran t0 when v(ck2g)=hv rise=last from=trel to=tq
  let period = 1n
  foreach name ck1g ck500 ck250 ck125
    meas tran tr when v($name)=hv rise=2 from=trel
    meas tran tf when v($name)=hv fall=1 from=tr
    let rise_ps = 1e12*(tr - t0 - period)
    let fall_ps = 1e12*(tf - t0 - 1.5*period)
    echo "release $&run: CK2G edge to $name rise_ps = $&rise_ps fall_ps = $&fall_ps"
    let period = 2*period
  end
  let run = run + 1
end

* reset holds every output low
meas tran rst_max1 max v(ck1g) from=0.5n to=3.1n
meas tran rst_max2 max v(ck500) from=0.5n to=3.1n
meas tran rst_max3 max v(ck250) from=0.5n to=3.1n
meas tran rst_max4 max v(ck125) from=0.5n to=3.1n
print rst_max1 rst_max2 rst_max3 rst_max4

* supply currents
meas tran ic2ca avg i(vsc2ca) from=8n to=24n
meas tran ic2cd avg i(vsc2cd) from=8n to=24n
meas tran idiv avg i(vsdiv) from=8n to=24n
meas tran itree avg i(vstree) from=8n to=24n
let cml2cmos_vdda_ua = 1e6*ic2ca
let cml2cmos_vddd_ua = 1e6*ic2cd
let clk_div_vddd_ua = 1e6*idiv
let tree_clocks_vddd_ua = 1e6*itree
print cml2cmos_vdda_ua cml2cmos_vddd_ua clk_div_vddd_ua tree_clocks_vddd_ua

* simulation CPU time
rusage time
.endc
.end
