* bias_ref start-up from a fast supply ramp, as a power-up run of the lane would give it
* VDDA rises from 0 to vdd in 5 ns with no operating point before it (uic); every output into a
* receiver diode. Prints the time at which the monitored output reaches 90 % of its final current
* and the peak current on the way, and the time after which it stays within 10 % of final.
vdda vdda 0 pwl(0 0 5n {vdd})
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
xload37 out37 out37 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload38 out38 out38 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
xload39 out39 out39 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.control
set num_threads=1
option klu
tran 10p 200n 0 50p uic
meas tran iend avg i(vmout) from=180n to=200n
meas tran ipeak max i(vmout) from=0 to=200n
let target = 0.9 * iend
meas tran tup when i(vmout)=$&target rise=1
let iendua = 1e6 * iend
let peakpct = 100 * ipeak / iend
let high = 1.1 * iend
let low = 0.9 * iend
meas tran tfall when i(vmout)=$&high fall=last
meas tran trise when i(vmout)=$&low rise=last
let tupns = 1e9 * tup
let settlens = 1e9 * max(tfall, trise)
echo "bias_start iend_ua $&iendua t90_ns $&tupns peak_pct $&peakpct settle10_ns $&settlens"
wrdata bias_start.txt i(vmout) v(xref.pb) v(xref.su) v(xref.na)
.endc
.end
