# Sequencer constraints

current_design sequencer

# clock from clkgen, 200 MHz
create_clock -name clk -period 5.0 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en}]

# en is asynchronous and reaches only the clear pins. On the first edge after the release, only the first
# synchroniser stage has a D other than its cleared value, so a recovery miss delays valid by one period at most.
# The recovery and removal checks give way to a bound of one period on en's delay.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# valid drives the isolation gate, a few femtofarads with its wire, which then has 3 ns to the pin and the next register
set_output_delay -clock clk -max 2.0 [get_ports valid]
set_output_delay -clock clk -min 0.0 [get_ports valid]
set_load 0.005 [get_ports valid]

# derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
