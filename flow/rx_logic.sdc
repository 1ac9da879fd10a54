# rx_logic on ASAP7: times in ps, capacitance in fF.
current_design rx_logic

# The lane's 2 GHz word clock on its port.
create_clock -name clk2 -period 500 [get_ports clk2]

# clk500 is clk2 divided by four in the divider's own flop (clock_divider.sv), so it is
# a clock generated on that flop's output: every path from the capture banks to the
# gearbox is then a clk2 to clk500 path with one clk2 period of setup, and the whole
# 500 MHz domain is timed. The kit's flops give only QN, and an inverter after it drives
# the word-clock net, hence -invert. The clock sits on the flop and not on that
# inverter: the flow clones clock inverters next to their registers before it builds
# the tree, and with two library corners the tree builder crashed on a clock created
# on the inverter that it had cloned.
create_generated_clock -name clk500 -source [get_ports clk2] -divide_by 4 -invert \
    [get_pins {divider.clk500*/QN}]

# The word clock leaves on its own port beside the words: a clock forwarded from the
# divider's flop through the inverter and the tree's buffers. It carries no data check
# of its own, and the flow's corner report does not count it as an untimed endpoint.
create_generated_clock -name clk500_out -source [get_pins {divider.clk500*/QN}] -divide_by 1 -invert \
    [get_ports clk500]

# The gearbox reads bank_hold and banks 1 to 3, and none of them loads on the clk2 edge
# that raises clk500 (rx_capture.sv), so nothing that the word registers take is
# launched on their own capturing edge: the first bank to load again (bank 1) does so on
# the next clk2 edge. Their hold check therefore takes its launch one clk2 period later,
# and setup keeps its one clk2 period, which bank 3 needs.
set holding_banks [get_cells {capture.bank_hold* capture.bank1* capture.bank2* capture.bank3*}]
set_multicycle_path -hold 1 -start -from $holding_banks -to [get_cells {words.*}]

# 5% on every cell and net delay, early and late, at both library corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The demultiplexer's d and e change 250 +- 50 ps after clk2 rises.
set lane_inputs [get_ports {d[*] e[*]}]
set_input_delay -clock clk2 -max 300 $lane_inputs
set_input_delay -clock clk2 -min 200 $lane_inputs

# The host port changes 50 to 400 ps after clk500 rises: a fifth of the period goes
# to the host's own flops and wires.
set host_inputs [get_ports {host_sel host_write host_addr[*] host_wdata[*]}]
set_input_delay -clock clk500 -max 400 $host_inputs
set_input_delay -clock clk500 -min 50 $host_inputs

# The codes, mute, status, words and read data leave from clk500 flops to the lane's
# DAC switches and the host: 400 ps of their 2 ns go to the wires beyond the port.
set word_outputs [get_ports {word[*] err_word[*] gen_word[*] host_rdata[*] mute path[*]
                             trim_e[*] trim_o[*] trim_x[*] thr[*] tap[*] tau[*] peak[*]
                             ready fail}]
set_output_delay -clock clk500 -max 400 $word_outputs
set_output_delay -clock clk500 -min 0 $word_outputs

# rst_n is asynchronous: it clears both reset synchronisers at once and is released
# through them, so it keeps a bound of one clk2 period to those flops and no hold check.
set_max_delay 500 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The kit's own input drive and a 2 fF pin load on every port
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
