# 10 MHz search clock; the settle count of the trim search assumes it
current_design search

set clock_period 100.0
set io_delay [expr {$clock_period * 0.2}]

create_clock -name search_clock -period $clock_period [get_ports CLK]
set_input_delay $io_delay -clock search_clock [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay $io_delay -clock search_clock [all_outputs]

# 5 % derate on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05
