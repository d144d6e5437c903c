# ------------------------------------------------------------------
# constraint.sdc  timing constraints of tolnar_seq
# ------------------------------------------------------------------
current_design tolnar_seq

set clk_period 500.0
set io_delay   [expr {0.2 * $clk_period}]

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------
create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty 0.25 [get_clocks tck]

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
# The tester launches rst_n, tmode and nr_en_pin from TCK, so their
# recovery and removal against the flip-flops is timed as data.
set inputs [list [get_ports rst_n] [get_ports tmode] [get_ports nr_en_pin]]
set_input_delay  $io_delay -clock tck $inputs
set_output_delay $io_delay -clock tck [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
