current_design kutal_ctrl

# clocks
# The csb waveform places its falling edge half an sclk period before the first sclk rising edge
# of a frame and its rising edge half a period after the eighth, so every path between the two
# clocks is timed at the protocol's closest spacing.
create_clock -name sclk -period 20 -waveform {10 20} [get_ports sclk]
create_clock -name csb -period 200 -waveform {0 40} [get_ports csb]

# serial data in, launched by the master on sclk falling
set_input_delay -clock sclk -clock_fall -max 4 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports sdi]

# serial data out, sampled by the master on sclk rising
set_output_delay -clock sclk -max 4 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# trim is left without an output delay because it is a static level to the LNA bias

# asynchronous reset, released while csb is high and sclk idle
# The release is placed 4 to 6 ns after csb rises, midway between the sclk edges that STA
# still sees while csb is high, so recovery and removal are checked against both clocks.
set_input_delay -clock csb -max 6 [get_ports rst_n]
set_input_delay -clock csb -min 4 [get_ports rst_n]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {sdi rst_n}]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
