* bias_ref and bias_dac block testbench

* supplies: dc value for the operating points, 1 us ramp for the start-up run, then a 5 % drop of VDDA in 2 ns
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd} 3u {vdd} 3.002u {0.95 * vdd})
vddd vddd 0 dc {vdd} pwl(0 0 1u {vdd})

* reference, every output into a receiver diode
xref out39 out38 out37 out36 out35 out34 out33 out32 out31 out30 out29 out28 out27 out26 out25 out24 out23 out22 out21 out20 out19 out18 out17 out16 out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0 vdda 0 bias_ref
vmout out0 load0 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload1 out1 out1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload2 out2 out2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload3 out3 out3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload4 out4 out4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload5 out5 out5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload6 out6 out6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload7 out7 out7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload8 out8 out8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload9 out9 out9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload10 out10 out10 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload11 out11 out11 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload12 out12 out12 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload13 out13 out13 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload14 out14 out14 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload15 out15 out15 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload16 out16 out16 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload17 out17 out17 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload18 out18 out18 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload19 out19 out19 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload20 out20 out20 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload21 out21 out21 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload22 out22 out22 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload23 out23 out23 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload24 out24 out24 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload25 out25 out25 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload26 out26 out26 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload27 out27 out27 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload28 out28 out28 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload29 out29 out29 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload30 out30 out30 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload31 out31 out31 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload32 out32 out32 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload33 out33 out33 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload34 out34 out34 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload35 out35 out35 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload36 out36 out36 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
vprobe out39 0 0.9

* a CML load for the swing figure
vload loadtop 0 0.4
xcmlload loadtop 0 0 sky130_fd_pr__res_high_po_0p35 L=7

* DAC under test, code bits decoded from one swept value
vmref out38 iref 0
xdac code7 code6 code5 code4 code3 code2 code1 code0 iref ical itail vdda vddd 0 bias_dac
vcode codeval 0 0
bcode0 code0 0 v = {vdd} * (floor((v(codeval) + 0.5) / 1) - 2 * floor((v(codeval) + 0.5) / 2))
bcode1 code1 0 v = {vdd} * (floor((v(codeval) + 0.5) / 2) - 2 * floor((v(codeval) + 0.5) / 4))
bcode2 code2 0 v = {vdd} * (floor((v(codeval) + 0.5) / 4) - 2 * floor((v(codeval) + 0.5) / 8))
bcode3 code3 0 v = {vdd} * (floor((v(codeval) + 0.5) / 8) - 2 * floor((v(codeval) + 0.5) / 16))
bcode4 code4 0 v = {vdd} * (floor((v(codeval) + 0.5) / 16) - 2 * floor((v(codeval) + 0.5) / 32))
bcode5 code5 0 v = {vdd} * (floor((v(codeval) + 0.5) / 32) - 2 * floor((v(codeval) + 0.5) / 64))
bcode6 code6 0 v = {vdd} * (floor((v(codeval) + 0.5) / 64) - 2 * floor((v(codeval) + 0.5) / 128))
bcode7 code7 0 v = {vdd} * (floor((v(codeval) + 0.5) / 128) - 2 * floor((v(codeval) + 0.5) / 256))
vmcal ical calgate 0
* ICAL load as tx_driver's diode: two 6/1 units, so the top code (160 uA) keeps the output in compliance
xcalload calgate calgate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 m=2
vmtail itail tailgate 0
xtailload tailgate tailgate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=1

* second DAC at full code, outputs forced for compliance
xdac2 vddd vddd vddd vddd vddd vddd vddd vddd out37 ical2 itail2 vdda vddd 0 bias_dac
vcal2 ical2 0 0.9
vtail2 itail2 0 0.9

.csparam vtop={vdd-0.4}
.control
set num_threads=1

* reference and DAC at code 0
op
let ioutua = 1e6 * i(vmout)
let irefua = 1e6 * i(vmref)
let itailua = 1e6 * i(vmtail)
let ivddama = -1e3 * i(vdda)
let rloadk = -0.4e-3 / i(vload)
let swing = 1e-3 * ioutua * rloadk
print v(load0) v(iref) v(calgate) v(tailgate) v(xref.vref) v(xref.vr) v(xref.pb) v(xref.pc) v(xref.su) v(xref.tail) v(xref.od)
echo "bias_ref_iout_ua $&ioutua dac_iref_ua $&irefua dac_itail_ua $&itailua vdda_ma $&ivddama"
echo "bias_ref_swing_v $&swing (iout times $&rloadk kohm of res_high_po_0p35, L = 7 um)"

* reference output compliance, 0.5 V to VDDA - 0.4 V
dc vprobe 0.5 $&vtop 0.05
let iprobe = -i(vprobe)
let dev = 100 * (iprobe / iprobe[8] - 1)
let devmin = minimum(dev)
let devmax = maximum(dev)
echo "bias_ref_compliance_pct $&devmin $&devmax (against 0.9 V)"

* DAC compliance at full code
setplot const
let j = 0
let comp = vector(6)
foreach level 0.5 0.7 0.9
  alter vcal2 dc = $level
  alter vtail2 dc = $level
  op
  let cal = -i(vcal2)
  let tail = -i(vtail2)
  set pl = $curplot
  setplot const
  let comp[j] = {$pl}.cal
  let comp[j + 3] = {$pl}.tail
  destroy $pl
  let j = j + 1
end
let calspan = 100 * (comp[0] - comp[2]) / comp[2]
let tailspan = 100 * (comp[3] - comp[5]) / comp[5]
echo "dac_compliance_pct ical $&calspan itail $&tailspan (0.5 V against 0.9 V)"

* DAC by superposition: code 0, then each bit alone. Every unit is steered either
* to ICAL or to VSS and keeps its own current, so the sum gives every code.
let bitua = vector(9)
let k = 0
while k < 9
  let codenow = 0
  if k > 0
    let codenow = 2^(k - 1)
  end
  alter vcode dc = $&codenow
  op
  let cal = 1e6 * i(vmcal)
  set pl = $curplot
  setplot const
  let bitua[k] = {$pl}.cal
  destroy $pl
  let k = k + 1
end
let icalua = vector(256)
let code = 0
while code < 256
  let sum = bitua[0]
  let k = 0
  while k < 8
    let sum = sum + (bitua[k + 1] - bitua[0]) * (floor(code / 2^k) - 2 * floor(code / 2^(k + 1)))
    let k = k + 1
  end
  let icalua[code] = sum
  let code = code + 1
end

* superposition checked against full operating points at the carries
let worst = 0
foreach codenow 31 32 63 64 127 128 192 255
  alter vcode dc = $codenow
  op
  let cal = 1e6 * i(vmcal)
  set pl = $curplot
  setplot const
  let err = abs({$pl}.cal - icalua[$codenow])
  destroy $pl
  if err > worst
    let worst = err
  end
end

* base, coarse steps, fine step and its spread inside every coarse segment
let base = icalua[0]
let coarse1 = icalua[64] - icalua[0]
let coarse2 = icalua[128] - icalua[64]
let coarse3 = icalua[192] - icalua[128]
let lsb = (icalua[255] - icalua[192]) / 63
let steps = vector(252)
let n = 0
let c = 0
while c < 4
  let f = 1
  while f < 64
    let steps[n] = icalua[64 * c + f] - icalua[64 * c + f - 1]
    let n = n + 1
    let f = f + 1
  end
  let c = c + 1
end
let stepmin = minimum(steps) / lsb
let stepmax = maximum(steps) / lsb
let top = icalua[255]
let worstlsb = worst / lsb
echo "dac_ical_ua base $&base coarse $&coarse1 $&coarse2 $&coarse3 fine $&lsb top $&top"
echo "dac_fine_step_lsb min $&stepmin max $&stepmax superposition_error_lsb $&worstlsb"

* start-up from a 1 us supply ramp, code 0
alter vcode dc = 0
tran 2n 4u
meas tran iout_end avg i(vmout) from=2.8u to=3u
meas tran ical_end avg i(vmcal) from=2.8u to=3u
meas tran itail_end avg i(vmtail) from=2.8u to=3u
let settled = 0.9 * iout_end
meas tran t_up when i(vmout)=$&settled rise=1
let ioutend = 1e6 * iout_end
let icalend = 1e6 * ical_end
let itailend = 1e6 * itail_end
let tup = 1e6 * t_up
echo "startup_ua iout $&ioutend ical $&icalend itail $&itailend, iout at 90 % after $&tup us (ramp ends at 1 us)"

* response to the 5 % supply step at 3 us
meas tran istep_min min i(vmout) from=3u to=3.5u
meas tran istep_max max i(vmout) from=3u to=3.5u
meas tran istep_end avg i(vmout) from=3.8u to=4u
let stepmin = 100 * (istep_min / iout_end - 1)
let stepmax = 100 * (istep_max / iout_end - 1)
let stepend = 100 * (istep_end / iout_end - 1)
echo "supply_step_pct min $&stepmin max $&stepmax final $&stepend (iout against 2.8 to 3 us)"
rusage time
.endc
.end
