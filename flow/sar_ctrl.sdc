# Controller at 80 MHz, both clock edges

set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set controls [get_ports {samp split amp cmp_en up[*] dn[*]}]
set results [get_ports {code[*] valid}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n cmp}]
set_load 0.02 [concat $controls $results]

# The comparator fires on the falling edge and resolves within 5 ns, so its decision leaves
# 1.25 ns before the rising edge that takes it.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports cmp]

# Reset is released by logic on the same clock.
set_input_delay -clock clk -max 2.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# Outputs are timed against both edges, so whichever edge launches a control must see it
# out within 1.25 ns. The array then has 5 ns to settle before the comparator fires.
set outputs [concat $controls $results]
set_output_delay -clock clk -clock_fall -max 5.0 $outputs
set_output_delay -clock clk -clock_fall -min 0.0 $outputs
set_output_delay -clock clk -max 5.0 -add_delay $outputs
set_output_delay -clock clk -min 0.0 -add_delay $outputs
