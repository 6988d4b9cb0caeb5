# trim_ctrl: 125 MHz PHY clock
current_design trim_ctrl

set clock_period 8.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs and outputs
# pin_code, cal_start and cmp are asynchronous and enter through synchronisers. They and the
# outputs to the DAC are still given a fifth of the period, so that the flow places and buffers them.
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
