* clock_net: the lane's clock path with every block that loads its clock net

* The retime chain runs on static data and its mux outputs carry the pre-driver input
* capacitance, so the CK net sees the lane's clock pairs without its data path.
.subckt clock_net CLKP CLKN RSTB_PAD dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop dcmpclk rphase
+ CKP CKN DUTY_HI EARLY VDDA VDDD VSS

* bias: 50 uA a leaf, spare outputs to VDDA
xbias ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret
+ ib_ret ib_ret ib_clk ib_clk ib_clk ib_c2c ib_e2c ib_o2c ib_duty ib_phase VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSS bias_ref

* clock path, converter and divider
xrstb RSTB_PAD VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__buf_2
xclock CLKP CLKN dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 CKP CKN ib_clk VDDA VSS clock_path
xc2c CKP CKN CK2G ib_c2c VDDA VDDD VSS cml2cmos
xdiv CK2G RSTB CK1G CK1GB CK500 CK500B CK250 CK250B CK125 CK125B VDDD VSS clk_div

* retime chain on static data
xe2c VSS EP EN ib_e2c VDDA VDDD VSS cmos2cml
xo2c VDDD OP ON ib_o2c VDDA VDDD VSS cmos2cml
xretime EP EN OP ON CKP CKN rphase MAINP MAINN POSTP POSTN ib_ret VDDA VDDD VSS retime
* pre-driver inputs
cmainp MAINP VSS 20f
cmainn MAINN VSS 20f
cpostp POSTP VSS 20f
cpostn POSTN VSS 20f

* detectors on the clock net
xduty CKP CKN chop dcmpclk DUTY_HI ib_duty VDDA VDDD VSS duty_det
xphase CK1G CKP CKN EARLY ib_phase VDDA VDDD VSS phase_det

.ends clock_net
