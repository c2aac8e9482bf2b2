* Package supply network: bond wires and on-chip decoupling

.subckt supply_net VDDA_PKG VDDD_PKG VDDDRV_PKG VSS_PKG VDDA VDDD VDDDRV VSS

* bond wires, 1 nH each with 0.1 ohm of wire and contact resistance
lvdda VDDA_PKG wirea 1n
rvdda wirea VDDA 0.1
lvddd VDDD_PKG wired 1n
rvddd wired VDDD 0.1
lvdddrv VDDDRV_PKG wiredrv 1n
rvdddrv wiredrv VDDDRV 0.1
lvss1 VSS_PKG wiress1 1n
rvss1 wiress1 VSS 0.1
lvss2 VSS_PKG wiress2 1n
rvss2 wiress2 VSS 0.1

* decoupling: 10 units (100 pF) on VDDA and VDDDRV, 5 units (50 pF) on VDDD
xdecapvdda0 VDDA VSS decap
xdecapvdda1 VDDA VSS decap
xdecapvdda2 VDDA VSS decap
xdecapvdda3 VDDA VSS decap
xdecapvdda4 VDDA VSS decap
xdecapvdda5 VDDA VSS decap
xdecapvdda6 VDDA VSS decap
xdecapvdda7 VDDA VSS decap
xdecapvdda8 VDDA VSS decap
xdecapvdda9 VDDA VSS decap
xdecapvdddrv0 VDDDRV VSS decap
xdecapvdddrv1 VDDDRV VSS decap
xdecapvdddrv2 VDDDRV VSS decap
xdecapvdddrv3 VDDDRV VSS decap
xdecapvdddrv4 VDDDRV VSS decap
xdecapvdddrv5 VDDDRV VSS decap
xdecapvdddrv6 VDDDRV VSS decap
xdecapvdddrv7 VDDDRV VSS decap
xdecapvdddrv8 VDDDRV VSS decap
xdecapvdddrv9 VDDDRV VSS decap
xdecapvddd0 VDDD VSS decap
xdecapvddd1 VDDD VSS decap
xdecapvddd2 VDDD VSS decap
xdecapvddd3 VDDD VSS decap
xdecapvddd4 VDDD VSS decap
.ends supply_net
