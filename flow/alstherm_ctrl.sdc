# alstherm_ctrl: the product's 50 kHz clock, port budgets against the mean clock arrival, 5 % derates

set period 20000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# dv leaves the macro's decision latch about 1 us after the rising edge
set_input_delay {*}$outside -max 2000.0 [get_ports dv]
set_input_delay {*}$outside -min 0.0 [get_ports dv]

# start, n_rot, dem_mode and the released rst_n come from the system's registers on the same clock
set system_inputs [get_ports {start n_rot[*] dem_mode rst_n}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $system_inputs
set_input_delay {*}$outside -min 0.0 $system_inputs

# The macro is characterised only with run, int_rst and sel_in settled 3 ns after the rising edge, as
# every testbench drives them. At the fast corners its phase generator may start phi1 soon after that.
set_output_delay {*}$outside -max [expr {$period - 3.0}] [get_ports {run int_rst sel_in[*]}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {busy done bad_length count[*]}]
set_output_delay {*}$outside -min 0.0 [all_outputs]
