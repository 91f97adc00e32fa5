source /opt/signoff/sdc.tcl

# ef is the falling-edge pulse of a 9 to 11 MHz input, so its shortest period is 90.9 ns.
# 80 ns leaves 12% for input jitter. Outputs must settle within 10 ns of ef, the delay that
# the decoder is shown to tolerate, and a comparator decision or flag may arrive up to 40 ns
# after ef.
set period 80.0
create_clock -name ef -period $period [get_ports ef]
set_clock_uncertainty -setup 0.5 [get_clocks ef]
set_clock_uncertainty -hold 0.1 [get_clocks ef]

# port drive and load
set data_inputs [get_ports {cmp[*] fw[*] fl[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs [get_ports rst_n]]
set_load 0.02 [all_outputs]

# port budgets
set outside [at_mean_arrival ef]
set_input_delay {*}$outside -max 40.0 $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max [expr {$period - 10.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous and reaches only the two-stage reset synchroniser, so its
# release is bounded in delay and has no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
