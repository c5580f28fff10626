current_design gaspar_cfg

# CLOCKS
set period 100.0
create_clock -name sclk -period $period [get_ports sclk]

# The trim register loads on the rising edge of ld. It is timed as a second
# clock with the period and phase of sclk, in no group of its own, so the
# shift register meets the trim register with a full period of setup and a
# hold check at coincident edges, which is stricter than a load with sclk idle.
create_clock -name ld -period $period [get_ports ld]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set budget [expr {0.2 * $period}]

set serial [at_mean_arrival sclk]
set_input_delay {*}$serial $budget [get_ports {sdi rst_n}]
set_output_delay {*}$serial $budget [get_ports sdo]

set strobe [at_mean_arrival ld]
set_output_delay {*}$strobe $budget [get_ports {trim[*]}]
