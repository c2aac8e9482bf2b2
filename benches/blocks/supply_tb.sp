* supply network impedance testbench

* one copy of the network per probed rail, ideal package supplies at {vdd},
* and a 1 A ac probe from on-chip VSS into the rail
vpkga0 pkga0 0 {vdd}
vpkgd0 pkgd0 0 {vdd}
vpkgdrv0 pkgdrv0 0 {vdd}
xsupply0 pkga0 pkgd0 pkgdrv0 0 vdda0 vddd0 vdddrv0 vss0 supply_net
iprobe0 vss0 vdda0 dc 0 ac 1

vpkga1 pkga1 0 {vdd}
vpkgd1 pkgd1 0 {vdd}
vpkgdrv1 pkgdrv1 0 {vdd}
xsupply1 pkga1 pkgd1 pkgdrv1 0 vdda1 vddd1 vdddrv1 vss1 supply_net
iprobe1 vss1 vdddrv1 dc 0 ac 1

vpkga2 pkga2 0 {vdd}
vpkgd2 pkgd2 0 {vdd}
vpkgdrv2 pkgdrv2 0 {vdd}
xsupply2 pkga2 pkgd2 pkgdrv2 0 vdda2 vddd2 vdddrv2 vss2 supply_net
iprobe2 vss2 vddd2 dc 0 ac 1

.include $ROOT/spice/supply.sp

.control
set num_threads=1
ac dec 400 10meg 5g
let zvdda = vm(vdda0, vss0)
let zvdddrv = vm(vdddrv1, vss1)
let zvddd = vm(vddd2, vss2)

* resonance, peak, Q from the half-power width and from the peak over sqrt(L/C)
* with the 1 nH rail wire and the rail's main bank
meas ac zpk_vdda max zvdda
meas ac fpk_vdda max_at zvdda
let half_vdda = zpk_vdda / sqrt(2)
meas ac flo_vdda when zvdda=half_vdda rise=1
meas ac fhi_vdda when zvdda=half_vdda fall=last
let qbw_vdda = fpk_vdda / (fhi_vdda - flo_vdda)
let qpk_vdda = zpk_vdda / sqrt(1n / 100p)
let fmhz_vdda = fpk_vdda / 1e6
echo "vdda: resonance $&fmhz_vdda MHz, peak $&zpk_vdda ohm, Q (half-power) $&qbw_vdda, Q (peak over sqrt(L/C)) $&qpk_vdda"
meas ac zpk_vdddrv max zvdddrv
meas ac fpk_vdddrv max_at zvdddrv
let half_vdddrv = zpk_vdddrv / sqrt(2)
meas ac flo_vdddrv when zvdddrv=half_vdddrv rise=1
meas ac fhi_vdddrv when zvdddrv=half_vdddrv fall=last
let qbw_vdddrv = fpk_vdddrv / (fhi_vdddrv - flo_vdddrv)
let qpk_vdddrv = zpk_vdddrv / sqrt(1n / 100p)
let fmhz_vdddrv = fpk_vdddrv / 1e6
echo "vdddrv: resonance $&fmhz_vdddrv MHz, peak $&zpk_vdddrv ohm, Q (half-power) $&qbw_vdddrv, Q (peak over sqrt(L/C)) $&qpk_vdddrv"
meas ac zpk_vddd max zvddd
meas ac fpk_vddd max_at zvddd
let half_vddd = zpk_vddd / sqrt(2)
meas ac flo_vddd when zvddd=half_vddd rise=1
meas ac fhi_vddd when zvddd=half_vddd fall=last
let qbw_vddd = fpk_vddd / (fhi_vddd - flo_vddd)
let qpk_vddd = zpk_vddd / sqrt(1n / 50p)
let fmhz_vddd = fpk_vddd / 1e6
echo "vddd: resonance $&fmhz_vddd MHz, peak $&zpk_vddd ohm, Q (half-power) $&qbw_vddd, Q (peak over sqrt(L/C)) $&qpk_vddd"

wrdata supply_impedance.txt zvdda zvdddrv zvddd
rusage time
.endc
.end
