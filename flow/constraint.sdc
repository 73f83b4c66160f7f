current_design trim_sar

# SCLK is the 20 MHz pump clock; the analog blocks take trim and cal as levels.
set clock_period 50.0
set io_share 0.2

create_clock -name sclk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks sclk]

# EN is asynchronous and passes through the reset synchroniser; pump comes from the comparator's latch.
set_input_delay [expr {$clock_period * $io_share}] -clock sclk [get_ports {en pump}]
set_output_delay [expr {$clock_period * $io_share}] -clock sclk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
