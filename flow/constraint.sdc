# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# q comes from the SR latch and then holds for a full period, so it is launched by the falling
# edge and captured at the next rising one. The delay bench gives 6.25 ns from the clk fall to the
# later q edge at slow_hot, 2 mV beyond the threshold (extracted core), and its row clk_to_q holds
# it within this -max. q comes later for smaller inputs.
set_input_delay -clock clk -clock_fall -max 6.5 [get_ports q]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports q]

# ASYNCHRONOUS PINS
# rst_n, test_en, cal_req and trim_load are asynchronous to clk, and each enters its own two-flop
# synchroniser. trim_in has no clock relation either, and it is static by the time the
# synchronised trim_load lets the code register take it. All are bound to 10 ns from the pin so
# their wires stay short, and their hold and removal checks are cut.
set asynchronous_pins [get_ports {rst_n test_en cal_req trim_load trim_in[*]}]
set_input_delay -clock clk 0 $asynchronous_pins
set_max_delay 10 -ignore_clock_latency -from $asynchronous_pins
set_false_path -hold -from $asynchronous_pins

# OUTPUTS
# The selects go to the phase generator and trip and valid to the chip's logic, each read at the
# next rising edge with 10 ns left for the reader.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
