# ophwin logic, 20 MHz
current_design ophwin_logic

set period 50.0
create_clock -name clk -period $period [get_ports clk]

# tester and injector pins
# The tester drives its pins asynchronously and holds N and PERIOD static, so these
# delays only bound the wires into the first flops and out of the last ones.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max [expr 0.2 * $period] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation, 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
