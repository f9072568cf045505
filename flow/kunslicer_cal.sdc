# Calibration logic at 250 MHz
create_clock -name clk_cal -period 4.0 [get_ports clk_cal]
set_clock_uncertainty -setup 0.1 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cal]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_cal rst_n}]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports decision]
set_load 0.01 [get_ports {trim[*] done}]
set_load 0.02 [get_ports squelch]

# decision is the Q of the receiver's flip-flop, clocked from the same source through a buffer.
# The delays are that buffer and the clock-to-q at the slow and the fast corner.
set_input_delay -clock clk_cal -max 0.6 [get_ports decision]
set_input_delay -clock clk_cal -min 0.1 [get_ports decision]

# The DAC must settle before the comparison on the next edge, so the code has to arrive within
# half a period. The comparison on the edge that writes a code is discarded, so nothing needs
# the old value held.
set_output_delay -clock clk_cal -max 2.0 [get_ports {trim[*] squelch done}]
set_output_delay -clock clk_cal -min 0.0 [get_ports {trim[*] squelch done}]

# rst_n is released asynchronously. The first edge after release moves only phase[0], so the
# release may reach the registers up to a period apart. Bound it to a period and drop removal.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
