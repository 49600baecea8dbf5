current_design sequencer

# CLOCK
# 20 MHz from outside the column, with an allowance for its jitter
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# Every output drives one sg13g2 buffer of the column through up to about 100 um of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT DELAYS
# Port delays count from the registers' mean clock arrival once the tree is built, and from the
# ideal clock before it. start and rst_n come from the sensor's controller, which takes at most a
# fifth of the period and at least 0.5 ns. start also passes a two-flop synchroniser, so an
# asynchronous source is safe too. The outputs leave a fifth of the period to the column's buffers
# and level shifters, which hold no state and need no hold time.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {start rst_n}]
set outputs [get_ports {pd park rst sel az_early az amp valid}]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 10 $outputs
set_output_delay {*}$outside -min 0 $outputs
