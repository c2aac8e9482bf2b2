* clk_div: 2 GHz to 1 GHz, 500, 250 and 125 MHz, TSPC ripple chain

.subckt clk_div CK2G RSTB CK1G CK1GB CK500 CK500B CK250 CK250B CK125 CK125B VDDD VSS

* reset fan-out
xrst RSTB VSS VSS VDDD VDDD RSTI sky130_fd_sc_hd__buf_2

* Each stage is clocked by the raw Q of the stage before, so the drivers and delay cells below
* stay out of the divider chain.
x1 CK2G RSTI Q1 QB1 VDDD VSS tspc_div2
x2 Q1 RSTI Q2 QB2 VDDD VSS tspc_div2
x3 Q2 RSTI Q3 QB3 VDDD VSS tspc_div2
x4 Q3 RSTI Q4 QB4 VDDD VSS tspc_div2

* 1 GHz: 4:2 cells and phase_det
* The delay cells make up for the 500 MHz launch into the 4:2 stage (TSPC clock to Q, the 500 MHz
* delay cell and the 8:4 select to Y), so the 4:2 latches close mid-bit at every corner.
xd1p QB1 VSS VSS VDDD VDDD D1P sky130_fd_sc_hd__clkdlybuf4s15_1
xd1n Q1 VSS VSS VDDD VDDD D1N sky130_fd_sc_hd__clkdlybuf4s15_1
xd2p D1P VSS VSS VDDD VDDD D2P sky130_fd_sc_hd__clkdlybuf4s15_1
xd2n D1N VSS VSS VDDD VDDD D2N sky130_fd_sc_hd__clkdlybuf4s15_1
xd3p D2P VSS VSS VDDD VDDD D3P sky130_fd_sc_hd__clkdlybuf4s15_1
xd3n D2N VSS VSS VDDD VDDD D3N sky130_fd_sc_hd__clkdlybuf4s15_1
xd4p D3P VSS VSS VDDD VDDD D4P sky130_fd_sc_hd__clkdlybuf4s15_2
xd4n D3N VSS VSS VDDD VDDD D4N sky130_fd_sc_hd__clkdlybuf4s15_2
xo1p D4P VSS VSS VDDD VDDD CK1G sky130_fd_sc_hd__clkinv_4
xo1n D4N VSS VSS VDDD VDDD CK1GB sky130_fd_sc_hd__clkinv_4
xk1p CK1G VSS VSS VDDD VDDD CK1GB sky130_fd_sc_hd__clkinv_1
xk1n CK1GB VSS VSS VDDD VDDD CK1G sky130_fd_sc_hd__clkinv_1

* 500 MHz: 8:4 cells
* One delay cell moves the 8:4 capture later, towards the middle of the bit launched on CK250.
xd5p QB2 VSS VSS VDDD VDDD D5P sky130_fd_sc_hd__clkdlybuf4s15_1
xd5n Q2 VSS VSS VDDD VDDD D5N sky130_fd_sc_hd__clkdlybuf4s15_1
xo2p D5P VSS VSS VDDD VDDD CK500 sky130_fd_sc_hd__clkinv_4
xo2n D5N VSS VSS VDDD VDDD CK500B sky130_fd_sc_hd__clkinv_4
xk2p CK500 VSS VSS VDDD VDDD CK500B sky130_fd_sc_hd__clkinv_1
xk2n CK500B VSS VSS VDDD VDDD CK500 sky130_fd_sc_hd__clkinv_1

* 250 MHz: 16:8 cells and the RTL clock
xo3p QB3 VSS VSS VDDD VDDD CK250 sky130_fd_sc_hd__clkinv_4
xo3n Q3 VSS VSS VDDD VDDD CK250B sky130_fd_sc_hd__clkinv_4
xk3p CK250 VSS VSS VDDD VDDD CK250B sky130_fd_sc_hd__clkinv_1
xk3n CK250B VSS VSS VDDD VDDD CK250 sky130_fd_sc_hd__clkinv_1

* 125 MHz: RTL only
xo4p QB4 VSS VSS VDDD VDDD CK125 sky130_fd_sc_hd__inv_2
xo4n Q4 VSS VSS VDDD VDDD CK125B sky130_fd_sc_hd__inv_2

* estimated wire load
cq1 Q1 VSS 2f
cq2 Q2 VSS 2f
cq3 Q3 VSS 2f
cw125 CK125 VSS 10f
cw125b CK125B VSS 10f
.ends clk_div
