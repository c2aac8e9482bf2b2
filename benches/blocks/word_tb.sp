lane_word co-simulation: PRBS7 through the 32:16 stage in Icarus, kit buffers on every pin

* supply
vdd vdd 0 {vdd}

* bench clocks and reset
* CK125 follows every second CK250 rising edge by 200 ps, as it would out of the divider.
vck250 ck250_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vck125 ck125_src 0 pulse(0 {vdd} 1.2n 100p 100p 3.9n 8n)
vrst rst_src 0 pwl(0 0 21.3n 0 21.4n {vdd})
rck250 ck250_src ck250_in 100
rck125 ck125_src ck125_in 100
rrst rst_src rst_in 100

* input buffers
xbck250 ck250_in 0 0 vdd vdd ck250 sky130_fd_sc_hd__clkbuf_2
xbck125 ck125_in 0 0 vdd vdd ck125 sky130_fd_sc_hd__clkbuf_2
xbrst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
cck250 ck250 0 5f ; estimated wire load
cck125 ck125 0 5f ; estimated wire load
crst rst 0 5f ; estimated wire load

* bridges and RTL
* The bridges switch at half supply. The 300 ps output delay of d_cosim stands for the flop
* clock-to-output that the zero-delay RTL lacks. Vector ports are listed MSB first.
ain [ck250 ck125 rst] [ck250_d ck125_d rst_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alane [ck250_d ck125_d rst_d]
+ [data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] lane
* ngspice lowercases model lines, so an absolute image path fails wherever the repository path has
* capitals. The image is given from the run folder instead (build/blocksim/word_tb/CORNER).
.model lane d_cosim simulation="ivlng" sim_args=["../../../rtl/lane_word.vvp"] delay=300p

aout [data15_d data14_d data13_d data12_d data11_d data10_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [data15_a data14_a data13_a data12_a data11_a data10_a data9_a data8_a data7_a data6_a data5_a data4_a data3_a data2_a data1_a data0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
* Each output drives an inverter in place of the 16:8 mux input.
xbdata0 data0_a 0 0 vdd vdd data0 sky130_fd_sc_hd__buf_2
xldata0 data0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
cdata0 data0 0 5f ; estimated wire load
xbdata1 data1_a 0 0 vdd vdd data1 sky130_fd_sc_hd__buf_2
xldata1 data1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
cdata1 data1 0 5f ; estimated wire load
xbdata2 data2_a 0 0 vdd vdd data2 sky130_fd_sc_hd__buf_2
xldata2 data2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
cdata2 data2 0 5f ; estimated wire load
xbdata3 data3_a 0 0 vdd vdd data3 sky130_fd_sc_hd__buf_2
xldata3 data3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
cdata3 data3 0 5f ; estimated wire load
xbdata4 data4_a 0 0 vdd vdd data4 sky130_fd_sc_hd__buf_2
xldata4 data4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
cdata4 data4 0 5f ; estimated wire load
xbdata5 data5_a 0 0 vdd vdd data5 sky130_fd_sc_hd__buf_2
xldata5 data5 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
cdata5 data5 0 5f ; estimated wire load
xbdata6 data6_a 0 0 vdd vdd data6 sky130_fd_sc_hd__buf_2
xldata6 data6 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1
cdata6 data6 0 5f ; estimated wire load
xbdata7 data7_a 0 0 vdd vdd data7 sky130_fd_sc_hd__buf_2
xldata7 data7 0 0 vdd vdd load7 sky130_fd_sc_hd__inv_1
cdata7 data7 0 5f ; estimated wire load
xbdata8 data8_a 0 0 vdd vdd data8 sky130_fd_sc_hd__buf_2
xldata8 data8 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_1
cdata8 data8 0 5f ; estimated wire load
xbdata9 data9_a 0 0 vdd vdd data9 sky130_fd_sc_hd__buf_2
xldata9 data9 0 0 vdd vdd load9 sky130_fd_sc_hd__inv_1
cdata9 data9 0 5f ; estimated wire load
xbdata10 data10_a 0 0 vdd vdd data10 sky130_fd_sc_hd__buf_2
xldata10 data10 0 0 vdd vdd load10 sky130_fd_sc_hd__inv_1
cdata10 data10 0 5f ; estimated wire load
xbdata11 data11_a 0 0 vdd vdd data11 sky130_fd_sc_hd__buf_2
xldata11 data11 0 0 vdd vdd load11 sky130_fd_sc_hd__inv_1
cdata11 data11 0 5f ; estimated wire load
xbdata12 data12_a 0 0 vdd vdd data12 sky130_fd_sc_hd__buf_2
xldata12 data12 0 0 vdd vdd load12 sky130_fd_sc_hd__inv_1
cdata12 data12 0 5f ; estimated wire load
xbdata13 data13_a 0 0 vdd vdd data13 sky130_fd_sc_hd__buf_2
xldata13 data13 0 0 vdd vdd load13 sky130_fd_sc_hd__inv_1
cdata13 data13 0 5f ; estimated wire load
xbdata14 data14_a 0 0 vdd vdd data14 sky130_fd_sc_hd__buf_2
xldata14 data14 0 0 vdd vdd load14 sky130_fd_sc_hd__inv_1
cdata14 data14 0 5f ; estimated wire load
xbdata15 data15_a 0 0 vdd vdd data15 sky130_fd_sc_hd__buf_2
xldata15 data15 0 0 vdd vdd load15 sky130_fd_sc_hd__inv_1
cdata15 data15 0 5f ; estimated wire load

.control
set num_threads=1
option noinit
tran 5p 226n 0 10p
set wr_singlescale
set wr_vecnames
wrdata words.txt v(ck250) v(rst)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12) v(data13) v(data14) v(data15)
shell python3 $ROOT/benches/blocks/word_check.py words.txt
.endc

.end
