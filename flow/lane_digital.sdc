# Constraints of lane_digital, read by every step of the flow and by its final timing

# clocks
# CK250 and CK125 both leave the lane's TSPC divider, CK125 being CK250 divided by two. Its rising
# edge follows every second CK250 rising edge by the last divider stage's delay, so CK125 is stated
# as a second clock with that source latency rather than generated from a port. The latency spans
# the divider bench's fast and slow figures (divider_tb at ff_cold and ss_hot, CK250 rise to CK125
# rise), and each check takes the end of the span that is worse for it.
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name clk125 -period 8.0 [get_ports clk]
set_clock_latency -source -early 0.085 [get_clocks clk125]
set_clock_latency -source -late 0.172 [get_clocks clk125]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# host bus
# APB from the host's own 125 MHz flops, 30 % of the period each way; PRDATA is read combinationally
# from PADDR, so that path keeps the 40 % left in between.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] user_word[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock clk125 -max 2.4 $apb_inputs
set_input_delay -clock clk125 -min 0.0 $apb_inputs
set_output_delay -clock clk125 -max 2.4 $apb_outputs
set_output_delay -clock clk125 -min 0.0 $apb_outputs

# codes and comparator clocks to the analog blocks
set code_outputs [get_ports {amp[*] post[*] idle rtrim[*] cal[*] cal_bridge[*] dcc[*] rphase swap chop zcal_clk duty_clk}]
set_output_delay -clock clk125 -max 2.4 $code_outputs
set_output_delay -clock clk125 -min 0.0 $code_outputs

# lane word
# The 16:8 stage's input latches close on the falling CK250 edge and need each bit settled 1.0 ns
# before it and held 1.0 ns after it, so both delays count from the falling edge.
set_output_delay -clock clk250 -clock_fall -max 1.0 [get_ports {data[*]}]
set_output_delay -clock clk250 -clock_fall -min -1.0 [get_ports {data[*]}]

# comparator inputs
# zcmp, duty_hi and early change at any time and enter only the first flop of their two-flop
# synchronisers, so the paths to those first stages alone are false.
set comparators [get_ports {zcmp duty_hi early}]
set_input_delay -clock clk125 0.0 $comparators
set_false_path -from $comparators -to [get_pins {logic_block.sequencer.zcmp_sync?0?$_DFF_PN0_/D
                                                 logic_block.sequencer.duty_sync?0?$_DFF_PN0_/D
                                                 logic_block.sequencer.early_sync?0?$_DFF_PN0_/D}]

# reset
# rst_n reaches only the reset pins of the two reset synchronisers (reset_sync at 125 MHz and sync250),
# whose release is taken two clocks later, so its assertion is not timed.
set_input_delay -clock clk125 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
