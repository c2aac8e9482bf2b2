* ser_tree: 16:2 CMOS serialiser, 16:8 at 250 MHz, 8:4 at 500 MHz, 4:2 at 1 GHz

.subckt ser_tree D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CK1G CK1GB CK500 CK500B CK250 CK250B EVEN ODD VDDD VSS

* Word bit i goes out as serial bit i. Each ser_mux2 sends D0 ahead of D1, so every stage
* pairs lines whose bit numbers differ by half the span of the stage before it:
* 16:8 pairs (i, i+8), 8:4 pairs lines 4 apart, 4:2 pairs lines 2 apart.

* 16:8 at 250 MHz
xa0 D0 D8  CK250 CK250B S500_0 VDDD VSS ser_mux2
xa1 D4 D12 CK250 CK250B S500_1 VDDD VSS ser_mux2
xa2 D2 D10 CK250 CK250B S500_2 VDDD VSS ser_mux2
xa3 D6 D14 CK250 CK250B S500_3 VDDD VSS ser_mux2
xa4 D1 D9  CK250 CK250B S500_4 VDDD VSS ser_mux2
xa5 D5 D13 CK250 CK250B S500_5 VDDD VSS ser_mux2
xa6 D3 D11 CK250 CK250B S500_6 VDDD VSS ser_mux2
xa7 D7 D15 CK250 CK250B S500_7 VDDD VSS ser_mux2

* 8:4 at 500 MHz
xb0 S500_0 S500_1 CK500 CK500B S1G_0 VDDD VSS ser_mux2
xb1 S500_2 S500_3 CK500 CK500B S1G_1 VDDD VSS ser_mux2
xb2 S500_4 S500_5 CK500 CK500B S1G_2 VDDD VSS ser_mux2
xb3 S500_6 S500_7 CK500 CK500B S1G_3 VDDD VSS ser_mux2

* 4:2 at 1 GHz
xc0 S1G_0 S1G_1 CK1G CK1GB EVEN VDDD VSS ser_mux2
xc1 S1G_2 S1G_3 CK1G CK1GB ODD VDDD VSS ser_mux2

* estimated wire load
cw0 S500_0 VSS 3f
cw1 S500_1 VSS 3f
cw2 S500_2 VSS 3f
cw3 S500_3 VSS 3f
cw4 S500_4 VSS 3f
cw5 S500_5 VSS 3f
cw6 S500_6 VSS 3f
cw7 S500_7 VSS 3f
cw8 S1G_0 VSS 3f
cw9 S1G_1 VSS 3f
cw10 S1G_2 VSS 3f
cw11 S1G_3 VSS 3f
cw12 CK250 VSS 15f
cw13 CK250B VSS 15f
cw14 CK500 VSS 8f
cw15 CK500B VSS 8f
cw16 CK1G VSS 5f
cw17 CK1GB VSS 5f
.ends ser_tree
