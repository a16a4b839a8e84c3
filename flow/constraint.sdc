# Controller constraints

# Bit clock, 150 MHz
set clk_period 6.667
create_clock -name clk -period $clk_period [get_ports clk]

# Clock edge at the port
# The launch counts from the edge at the CLK port, so the port gets a slew of
# 150 ps (the most allowed at a clock pin) in place of a driving cell, whose
# delay would be added to every launch.
set_input_transition 0.15 [get_ports clk]

# Drive the inputs from a kit buffer
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# Comparator decision
# It evaluates 0.4 ns after the falling edge and resolves within 1.3 ns.
# The earliest change is taken at the start of the evaluation.
set_input_delay -clock clk -max [expr {$clk_period / 2 + 0.4 + 1.3}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$clk_period / 2 + 0.4}] [get_ports cmp]

# Tester and system inputs, 20% of the period
set_input_delay -clock clk [expr {0.2 * $clk_period}] [get_ports {rst_n tm tm_code[*]}]

# Load every output with a kit buffer
# The analog side takes SAMPLE into sg13g2_buf_4 and the other lines into
# sg13g2_buf_2 (input capacitance in pF, typical Liberty).
set_load 0.0026 [all_outputs]
set_load 0.0037 [get_ports sample]

# Launch budget of the analog-facing outputs
# The clock tree, clock to Q and the output buffer get 1.0 ns at the slow
# corner. An output delay of the period less that budget makes setup slack
# zero exactly at a 1.0 ns launch, and the minimum of zero asks only that the
# outputs change after their edge.
set launch_budget 1.0
set plates [get_ports {dac_p[*] dac_n[*] cmp_en}]
set_output_delay -clock clk -max [expr {$clk_period - $launch_budget}] $plates
set_output_delay -clock clk -min 0.0 $plates

# Time SAMPLE against the edge that launches it
# The rising-edge register ends the sample with a fall, and the falling-edge
# register starts it with a rise half a cycle later.
set_output_delay -clock clk -fall -max [expr {$clk_period - $launch_budget}] [get_ports sample]
set_output_delay -clock clk -fall -min 0.0 [get_ports sample]
set_output_delay -clock clk -clock_fall -rise -max [expr {$clk_period - $launch_budget}] \
  -add_delay [get_ports sample]
set_output_delay -clock clk -clock_fall -rise -min 0.0 -add_delay [get_ports sample]

# The two registers never change on the same edge, so SAMPLE never rises
# after the rising edge or falls after the falling edge. These two paths
# would otherwise meet the other edge's output delay.
set_false_path -rise_from [get_clocks clk] -rise_to [get_ports sample]
set_false_path -fall_from [get_clocks clk] -fall_to [get_ports sample]

# Digital receiver, 20% of the period
set_output_delay -clock clk [expr {0.2 * $clk_period}] [get_ports {data[*] valid bit}]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
