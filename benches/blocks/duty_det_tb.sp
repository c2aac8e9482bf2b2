* duty_det block testbench: duty transfer and comparator decisions

.param per=500p edge=40p mid={0.5*vdd}
.csparam vddc={vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlow low 0 0

* bias from the project reference, every output loaded
xref ib39 ib38 ib37 ib36 ib35 ib34 ib33 ib32 ib31 ib30 ib29 ib28 ib27 ib26 ib25 ib24 ib23 ib22 ib21 ib20 ib19 ib18 ib17 ib16 ib15 ib14 ib13 ib12 ib11 ib10 ib9 ib8 ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 vdda 0 bias_ref
xbench ib0 ib0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare12 ib12 ib12 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare13 ib13 ib13 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare14 ib14 ib14 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare15 ib15 ib15 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare16 ib16 ib16 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare17 ib17 ib17 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare18 ib18 ib18 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare19 ib19 ib19 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare20 ib20 ib20 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare21 ib21 ib21 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare22 ib22 ib22 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare23 ib23 ib23 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare24 ib24 ib24 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare25 ib25 ib25 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare26 ib26 ib26 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare27 ib27 ib27 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare28 ib28 ib28 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare29 ib29 ib29 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare30 ib30 ib30 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare31 ib31 ib31 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare32 ib32 ib32 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare33 ib33 ib33 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare34 ib34 ib34 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare35 ib35 ib35 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare36 ib36 ib36 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare37 ib37 ib37 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare38 ib38 ib38 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xspare39 ib39 ib39 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1

* clock buffer stand-in: CML pair with 400 ohm loads, 1 mA tail, and a copy of the
* main mux clock pair as its load
.subckt cmlstage gp gn ckp ckn bias vdda
xdp ckn gp tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 m=1
xdn ckp gn tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 m=1
rlp vdda ckp 400
rln vdda ckn 400
xtail tail bias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=20
xmp mp ckp mt 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 m=1
xmn mn ckn mt 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 m=1
rmp vdda mp 400
rmn vdda mn 400
xmt mt bias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=20
.ends cmlstage

* transfer: 48, 50 and 52 % duty, CHOP 0 and 1, pulses through 50 ohm
vsp1 srcp1 0 pulse(0 {vdd} 0 {edge} {edge} {0.48*per-edge} {per})
vsn1 srcn1 0 pulse({vdd} 0 0 {edge} {edge} {0.48*per-edge} {per})
rsp1 srcp1 gp1 50
rsn1 srcn1 gn1 50
xdrv1 gp1 gn1 ckp1 ckn1 ib0 vdda cmlstage
xdet1 ckp1 ckn1 low low hi1 ib1 vdda vddd 0 duty_det
.ic v(xdet1.fa)={0.48*vdd} v(xdet1.fb)={0.52*vdd}
vsp2 srcp2 0 pulse(0 {vdd} 0 {edge} {edge} {0.5*per-edge} {per})
vsn2 srcn2 0 pulse({vdd} 0 0 {edge} {edge} {0.5*per-edge} {per})
rsp2 srcp2 gp2 50
rsn2 srcn2 gn2 50
xdrv2 gp2 gn2 ckp2 ckn2 ib0 vdda cmlstage
vmdda vdda vdda2 0
vmddd vddd vddd2 0
xdet2 ckp2 ckn2 low low hi2 ib2 vdda2 vddd2 0 duty_det
.ic v(xdet2.fa)={0.5*vdd} v(xdet2.fb)={0.5*vdd}
vsp3 srcp3 0 pulse(0 {vdd} 0 {edge} {edge} {0.52*per-edge} {per})
vsn3 srcn3 0 pulse({vdd} 0 0 {edge} {edge} {0.52*per-edge} {per})
rsp3 srcp3 gp3 50
rsn3 srcn3 gn3 50
xdrv3 gp3 gn3 ckp3 ckn3 ib0 vdda cmlstage
xdet3 ckp3 ckn3 low low hi3 ib3 vdda vddd 0 duty_det
.ic v(xdet3.fa)={0.52*vdd} v(xdet3.fb)={0.48*vdd}
vsp4 srcp4 0 pulse(0 {vdd} 0 {edge} {edge} {0.48*per-edge} {per})
vsn4 srcn4 0 pulse({vdd} 0 0 {edge} {edge} {0.48*per-edge} {per})
rsp4 srcp4 gp4 50
rsn4 srcn4 gn4 50
xdrv4 gp4 gn4 ckp4 ckn4 ib0 vdda cmlstage
xdet4 ckp4 ckn4 vddd low hi4 ib4 vdda vddd 0 duty_det
.ic v(xdet4.fa)={0.52*vdd} v(xdet4.fb)={0.48*vdd}
vsp5 srcp5 0 pulse(0 {vdd} 0 {edge} {edge} {0.5*per-edge} {per})
vsn5 srcn5 0 pulse({vdd} 0 0 {edge} {edge} {0.5*per-edge} {per})
rsp5 srcp5 gp5 50
rsn5 srcn5 gn5 50
xdrv5 gp5 gn5 ckp5 ckn5 ib0 vdda cmlstage
xdet5 ckp5 ckn5 vddd low hi5 ib5 vdda vddd 0 duty_det
.ic v(xdet5.fa)={0.5*vdd} v(xdet5.fb)={0.5*vdd}
vsp6 srcp6 0 pulse(0 {vdd} 0 {edge} {edge} {0.52*per-edge} {per})
vsn6 srcn6 0 pulse({vdd} 0 0 {edge} {edge} {0.52*per-edge} {per})
rsp6 srcp6 gp6 50
rsn6 srcn6 gn6 50
xdrv6 gp6 gn6 ckp6 ckn6 ib0 vdda cmlstage
xdet6 ckp6 ckn6 vddd low hi6 ib6 vdda vddd 0 duty_det
.ic v(xdet6.fa)={0.48*vdd} v(xdet6.fb)={0.52*vdd}

* comparator: static clock inputs, filter nodes forced to mid +-0.5 mV
vgps gps 0 {vdd}
vgns gns 0 0
xdrvs gps gns ckps ckns ib0 vdda cmlstage
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 31.9n 64n)
xclk clksrc 0 0 vddd vddd cmpclk sky130_fd_sc_hd__buf_2
xcmp1 ckps ckns low cmpclk dec1 ib7 vdda vddd 0 duty_det
vfa1 xcmp1.fa 0 {mid+0.5m}
vfb1 xcmp1.fb 0 {mid-0.5m}
xcmp2 ckps ckns low cmpclk dec2 ib8 vdda vddd 0 duty_det
vfa2 xcmp2.fa 0 {mid-0.5m}
vfb2 xcmp2.fb 0 {mid+0.5m}
xcmp3 ckps ckns vddd cmpclk dec3 ib9 vdda vddd 0 duty_det
vfa3 xcmp3.fa 0 {mid+0.5m}
vfb3 xcmp3.fb 0 {mid-0.5m}
xcmp4 ckps ckns vddd cmpclk dec4 ib10 vdda vddd 0 duty_det
vfa4 xcmp4.fa 0 {mid-0.5m}
vfb4 xcmp4.fb 0 {mid+0.5m}

* offset: difference stepped from -0.5 mV to +0.5 mV and back, 0.1 mV a decision
xramp ckps ckns low cmpclk decr ib11 vdda vddd 0 duty_det
vfar xramp.fa 0 pwl(0n {mid-0.250m} 61n {mid-0.250m} 62n {mid-0.200m} 125n {mid-0.200m} 126n {mid-0.150m} 189n {mid-0.150m} 190n {mid-0.100m} 253n {mid-0.100m} 254n {mid-0.050m} 317n {mid-0.050m} 318n {mid+0.000m} 381n {mid+0.000m} 382n {mid+0.050m} 445n {mid+0.050m} 446n {mid+0.100m} 509n {mid+0.100m} 510n {mid+0.150m} 573n {mid+0.150m} 574n {mid+0.200m} 637n {mid+0.200m} 638n {mid+0.250m} 701n {mid+0.250m} 702n {mid+0.250m} 765n {mid+0.250m} 766n {mid+0.200m} 829n {mid+0.200m} 830n {mid+0.150m} 893n {mid+0.150m} 894n {mid+0.100m} 957n {mid+0.100m} 958n {mid+0.050m} 1021n {mid+0.050m} 1022n {mid+0.000m} 1085n {mid+0.000m} 1086n {mid-0.050m} 1149n {mid-0.050m} 1150n {mid-0.100m} 1213n {mid-0.100m} 1214n {mid-0.150m} 1277n {mid-0.150m} 1278n {mid-0.200m} 1341n {mid-0.200m} 1342n {mid-0.250m} 1405n {mid-0.250m})
vfbr xramp.fb 0 pwl(0n {mid+0.250m} 61n {mid+0.250m} 62n {mid+0.200m} 125n {mid+0.200m} 126n {mid+0.150m} 189n {mid+0.150m} 190n {mid+0.100m} 253n {mid+0.100m} 254n {mid+0.050m} 317n {mid+0.050m} 318n {mid-0.000m} 381n {mid-0.000m} 382n {mid-0.050m} 445n {mid-0.050m} 446n {mid-0.100m} 509n {mid-0.100m} 510n {mid-0.150m} 573n {mid-0.150m} 574n {mid-0.200m} 637n {mid-0.200m} 638n {mid-0.250m} 701n {mid-0.250m} 702n {mid-0.250m} 765n {mid-0.250m} 766n {mid-0.200m} 829n {mid-0.200m} 830n {mid-0.150m} 893n {mid-0.150m} 894n {mid-0.100m} 957n {mid-0.100m} 958n {mid-0.050m} 1021n {mid-0.050m} 1022n {mid-0.000m} 1085n {mid-0.000m} 1086n {mid+0.050m} 1149n {mid+0.050m} 1150n {mid+0.100m} 1213n {mid+0.100m} 1214n {mid+0.150m} 1277n {mid+0.150m} 1278n {mid+0.200m} 1341n {mid+0.200m} 1342n {mid+0.250m} 1405n {mid+0.250m})

.control
set num_threads=1

* transfer run, 21 cycles with the filters started at their averages
tran 10p 10.5n
let pins1 = v(ckp1) - v(ckn1)
let ab1 = v(xdet1.a) - v(xdet1.b)
let filter1 = v(xdet1.fa) - v(xdet1.fb)
meas tran rise1 when pins1=0 rise=16
meas tran fall1 when pins1=0 fall=16
meas tran next1 when pins1=0 rise=17
meas tran late1 when pins1=0 fall=17
meas tran diff1 avg ab1 from=2.5n to=10.5n
meas tran filt1 find filter1 at=10.49n
let pins2 = v(ckp2) - v(ckn2)
let ab2 = v(xdet2.a) - v(xdet2.b)
let filter2 = v(xdet2.fa) - v(xdet2.fb)
meas tran rise2 when pins2=0 rise=16
meas tran fall2 when pins2=0 fall=16
meas tran next2 when pins2=0 rise=17
meas tran late2 when pins2=0 fall=17
meas tran diff2 avg ab2 from=2.5n to=10.5n
meas tran filt2 find filter2 at=10.49n
meas tran ida avg i(vmdda) from=2.5n to=10.5n
meas tran idd avg i(vmddd) from=2.5n to=10.5n
let pins3 = v(ckp3) - v(ckn3)
let ab3 = v(xdet3.a) - v(xdet3.b)
let filter3 = v(xdet3.fa) - v(xdet3.fb)
meas tran rise3 when pins3=0 rise=16
meas tran fall3 when pins3=0 fall=16
meas tran next3 when pins3=0 rise=17
meas tran late3 when pins3=0 fall=17
meas tran diff3 avg ab3 from=2.5n to=10.5n
meas tran filt3 find filter3 at=10.49n
let pins4 = v(ckp4) - v(ckn4)
let ab4 = v(xdet4.a) - v(xdet4.b)
let filter4 = v(xdet4.fa) - v(xdet4.fb)
meas tran rise4 when pins4=0 rise=16
meas tran fall4 when pins4=0 fall=16
meas tran next4 when pins4=0 rise=17
meas tran late4 when pins4=0 fall=17
meas tran diff4 avg ab4 from=2.5n to=10.5n
meas tran filt4 find filter4 at=10.49n
let pins5 = v(ckp5) - v(ckn5)
let ab5 = v(xdet5.a) - v(xdet5.b)
let filter5 = v(xdet5.fa) - v(xdet5.fb)
meas tran rise5 when pins5=0 rise=16
meas tran fall5 when pins5=0 fall=16
meas tran next5 when pins5=0 rise=17
meas tran late5 when pins5=0 fall=17
meas tran diff5 avg ab5 from=2.5n to=10.5n
meas tran filt5 find filter5 at=10.49n
let pins6 = v(ckp6) - v(ckn6)
let ab6 = v(xdet6.a) - v(xdet6.b)
let filter6 = v(xdet6.fa) - v(xdet6.fb)
meas tran rise6 when pins6=0 rise=16
meas tran fall6 when pins6=0 fall=16
meas tran next6 when pins6=0 rise=17
meas tran late6 when pins6=0 fall=17
meas tran diff6 avg ab6 from=2.5n to=10.5n
meas tran filt6 find filter6 at=10.49n

let high1 = fall1 - rise1
if high1 < 0
  let high1 = late1 - rise1
end
let pin1 = 100 * high1 / (next1 - rise1)
let mv1 = 1000 * diff1
let fmv1 = 1000 * filt1
echo "transfer chop 0 source 48 %: duty at pins $&pin1 %, filtered difference $&mv1 mV (mean of A - B), $&fmv1 mV on the filter at 10.5 ns"
let high2 = fall2 - rise2
if high2 < 0
  let high2 = late2 - rise2
end
let pin2 = 100 * high2 / (next2 - rise2)
let mv2 = 1000 * diff2
let fmv2 = 1000 * filt2
echo "transfer chop 0 source 50 %: duty at pins $&pin2 %, filtered difference $&mv2 mV (mean of A - B), $&fmv2 mV on the filter at 10.5 ns"
let high3 = fall3 - rise3
if high3 < 0
  let high3 = late3 - rise3
end
let pin3 = 100 * high3 / (next3 - rise3)
let mv3 = 1000 * diff3
let fmv3 = 1000 * filt3
echo "transfer chop 0 source 52 %: duty at pins $&pin3 %, filtered difference $&mv3 mV (mean of A - B), $&fmv3 mV on the filter at 10.5 ns"
let high4 = fall4 - rise4
if high4 < 0
  let high4 = late4 - rise4
end
let pin4 = 100 * high4 / (next4 - rise4)
let mv4 = 1000 * diff4
let fmv4 = 1000 * filt4
echo "transfer chop 1 source 48 %: duty at pins $&pin4 %, filtered difference $&mv4 mV (mean of A - B), $&fmv4 mV on the filter at 10.5 ns"
let high5 = fall5 - rise5
if high5 < 0
  let high5 = late5 - rise5
end
let pin5 = 100 * high5 / (next5 - rise5)
let mv5 = 1000 * diff5
let fmv5 = 1000 * filt5
echo "transfer chop 1 source 50 %: duty at pins $&pin5 %, filtered difference $&mv5 mV (mean of A - B), $&fmv5 mV on the filter at 10.5 ns"
let high6 = fall6 - rise6
if high6 < 0
  let high6 = late6 - rise6
end
let pin6 = 100 * high6 / (next6 - rise6)
let mv6 = 1000 * diff6
let fmv6 = 1000 * filt6
echo "transfer chop 1 source 52 %: duty at pins $&pin6 %, filtered difference $&mv6 mV (mean of A - B), $&fmv6 mV on the filter at 10.5 ns"
let sens0 = (mv3 - mv1) / (pin3 - pin1)
let sens1 = (mv6 - mv4) / (pin6 - pin4)
let zero0 = pin2 - mv2 / sens0
let zero1 = pin5 - mv5 / sens1
let zeromean = (zero0 + zero1) / 2
let iua = 1e6 * ida
let idua = 1e6 * idd
echo "supply of one detector at 50 %: VDDA $&iua uA, VDDD $&idua uA"
echo "sensitivity $&sens0 mV/% (CHOP 0), $&sens1 mV/% (CHOP 1)"
echo "balance point $&zero0 % (CHOP 0), $&zero1 % (CHOP 1), mean $&zeromean %"
rusage time

* stop the 2 GHz sources, then the comparator run. The flat pulses get a 2 s period
* because a pulse source keeps its breakpoints even when flat.
alter @vsp1[pulse] = [ $&vddc $&vddc 0 40p 40p 1 2 ]
alter @vsn1[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vsp2[pulse] = [ $&vddc $&vddc 0 40p 40p 1 2 ]
alter @vsn2[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vsp3[pulse] = [ $&vddc $&vddc 0 40p 40p 1 2 ]
alter @vsn3[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vsp4[pulse] = [ $&vddc $&vddc 0 40p 40p 1 2 ]
alter @vsn4[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vsp5[pulse] = [ $&vddc $&vddc 0 40p 40p 1 2 ]
alter @vsn5[pulse] = [ 0 0 0 40p 40p 1 2 ]
alter @vsp6[pulse] = [ $&vddc $&vddc 0 40p 40p 1 2 ]
alter @vsn6[pulse] = [ 0 0 0 40p 40p 1 2 ]
tran 0.5n 1460n
meas tran first1 find v(dec1) at=116n
meas tran second1 find v(dec1) at=180n
let d1a = first1 gt 0.5
let d1b = second1 gt 0.5
echo "comparator chop 0 input +1 mV: DUTY_HI $&d1a $&d1b"
meas tran first2 find v(dec2) at=116n
meas tran second2 find v(dec2) at=180n
let d2a = first2 gt 0.5
let d2b = second2 gt 0.5
echo "comparator chop 0 input -1 mV: DUTY_HI $&d2a $&d2b"
meas tran first3 find v(dec3) at=116n
meas tran second3 find v(dec3) at=180n
let d3a = first3 gt 0.5
let d3b = second3 gt 0.5
echo "comparator chop 1 input +1 mV: DUTY_HI $&d3a $&d3b"
meas tran first4 find v(dec4) at=116n
meas tran second4 find v(dec4) at=180n
let d4a = first4 gt 0.5
let d4b = second4 gt 0.5
echo "comparator chop 1 input -1 mV: DUTY_HI $&d4a $&d4b"

* first decision of 1 on the way up and of 0 on the way down
let up = 0
let down = 0
let found = 0
let k = 0
while k < 22
  let tk = 42n + 64n * k + 10n
  meas tran decision find v(decr) at=$&tk
  let level = -0.5 + 0.1 * k
  if k > 10
    let level = 0.5 - 0.1 * (k - 11)
  end
  if k <= 10 & found = 0 & decision > 0.9
    let up = level
    let found = 1
  end
  if k > 10 & found = 1 & decision < 0.9
    let down = level
    let found = 2
  end
  let k = k + 1
end
let offset = (up + down) / 2
let window = up - down
echo "comparator decides 1 from $&up mV going up and 0 from $&down mV going down, 0.1 mV steps"
echo "comparator offset estimate $&offset mV, window between the two trips $&window mV (one step is 0.1 mV)"
if found < 2
  echo "comparator ramp: no trip found in one direction, offset estimate invalid"
end
rusage time
.endc
.end
