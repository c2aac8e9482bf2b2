* tx_lane: every on-chip block between the word bus and the pads

.subckt tx_lane W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 CLKP CLKN RSTB_PAD
+ amp2 amp1 amp0 post3 post2 post1 post0 idle rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0
+ cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 cal_bridge7 cal_bridge6 cal_bridge5 cal_bridge4 cal_bridge3
+ cal_bridge2 cal_bridge1 cal_bridge0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 rphase
+ swap zcmpclk chop dcmpclk RCAL
+ PADP PADN CK250 CK125 RSTB EARLY ZCMP DUTY_HI VDDA VDDD VDDDRV VSS

* bias: 50 uA a leaf
xbias ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret ib_ret
+ ib_ret ib_ret ib_clk ib_clk ib_clk ib_c2c ib_e2c ib_o2c ib_pdm ib_pdp ib_dac ib_dacz ib_zcal ib_duty
+ ib_phase VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSS bias_ref

* reset and word bus into the CMOS tree
xrstb RSTB_PAD VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__buf_2
xw0 W0 VSS VSS VDDD VDDD d0 sky130_fd_sc_hd__buf_2
xw1 W1 VSS VSS VDDD VDDD d1 sky130_fd_sc_hd__buf_2
xw2 W2 VSS VSS VDDD VDDD d2 sky130_fd_sc_hd__buf_2
xw3 W3 VSS VSS VDDD VDDD d3 sky130_fd_sc_hd__buf_2
xw4 W4 VSS VSS VDDD VDDD d4 sky130_fd_sc_hd__buf_2
xw5 W5 VSS VSS VDDD VDDD d5 sky130_fd_sc_hd__buf_2
xw6 W6 VSS VSS VDDD VDDD d6 sky130_fd_sc_hd__buf_2
xw7 W7 VSS VSS VDDD VDDD d7 sky130_fd_sc_hd__buf_2
xw8 W8 VSS VSS VDDD VDDD d8 sky130_fd_sc_hd__buf_2
xw9 W9 VSS VSS VDDD VDDD d9 sky130_fd_sc_hd__buf_2
xw10 W10 VSS VSS VDDD VDDD d10 sky130_fd_sc_hd__buf_2
xw11 W11 VSS VSS VDDD VDDD d11 sky130_fd_sc_hd__buf_2
xw12 W12 VSS VSS VDDD VDDD d12 sky130_fd_sc_hd__buf_2
xw13 W13 VSS VSS VDDD VDDD d13 sky130_fd_sc_hd__buf_2
xw14 W14 VSS VSS VDDD VDDD d14 sky130_fd_sc_hd__buf_2
xw15 W15 VSS VSS VDDD VDDD d15 sky130_fd_sc_hd__buf_2

* clock path and divider
xclock CLKP CLKN dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 CKP CKN ib_clk VDDA VSS clock_path
xc2c CKP CKN CK2G ib_c2c VDDA VDDD VSS cml2cmos
xdiv CK2G RSTB CK1G CK1GB CK500 CK500B CK250 CK250B CK125 CK125B VDDD VSS clk_div

* CMOS tree, then CML
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 CK1G CK1GB CK500 CK500B CK250 CK250B
+ EVEN ODD VDDD VSS ser_tree
xe2c EVEN EP EN ib_e2c VDDA VDDD VSS cmos2cml
xo2c ODD OP ON ib_o2c VDDA VDDD VSS cmos2cml

* retime, main and post muxes
xretime EP EN OP ON CKP CKN rphase MAINP MAINN POSTP POSTN ib_ret VDDA VDDD VSS retime

* pre-drivers, driver and its DAC
xout MAINP MAINN POSTP POSTN amp2 amp1 amp0 post3 post2 post1 post0 idle
+ rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ ib_pdm ib_pdp ib_dac PADP PADN VDDA VDDD VDDDRV VSS tx_output

* calibration bridge on its own DAC copy, whose tail output is not used
xdacz cal_bridge7 cal_bridge6 cal_bridge5 cal_bridge4 cal_bridge3 cal_bridge2 cal_bridge1 cal_bridge0
+ ib_dacz ICALR VDDA VDDA VDDD VSS bias_dac
xzcal ICALR rtrim5 rtrim4 rtrim3 rtrim2 rtrim1 rtrim0 swap zcmpclk RCAL ZCMP ib_zcal VDDA VDDD VDDDRV
+ VSS zcal

* duty and retime phase detectors
xduty CKP CKN chop dcmpclk DUTY_HI ib_duty VDDA VDDD VSS duty_det
xphase CK1G CKP CKN EARLY ib_phase VDDA VDDD VSS phase_det

.ends tx_lane
