current_design adc_logic

# 24.576 MHz; the flow reads the period with sed, so it stays a literal
set clk_period 40.690
create_clock -name clk -period $clk_period -waveform {0 20.345} [get_ports clk]

# The quantizers decide on the rising edge and their q outputs reach the logic within the
# 18 ns of the quantizer row. The timer latches decide on the falling edge.
set_input_delay 18 -clock clk [get_ports {q1[*] q2[*]}]
set_input_delay 16 -clock clk -clock_fall [get_ports {timer_low timer_high}]
set_input_delay 8 -clock clk [get_ports {rst_n plain}]
set_output_delay 8 -clock clk [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
