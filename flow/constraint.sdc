# Encoder timing, 20 MS/s

current_design encoder

set period 50.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]

# Give the ports a fifth of the period each, as the stock designs do
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]

# Let T change 0.50 ns after the CLK rise, where the strobe falls and resets the latches at ff, 1.9 V,
# -40 C, so that the hold check sees an encoder clock that arrives too late
set_input_delay -min 0.50 -clock clk [get_ports {therm[*]}]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
