current_design qlo_cal

# CLOCKS
# div_clk is the prescaled ring at code 127 of the fast corner.
create_clock -name clk -period 33.333 [get_ports clk]
create_clock -name div_clk -period 6.25 [get_ports div_clk]

# Only the Gray count crosses from div_clk, and it passes two flip-flops, so the clocks are asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div_clk]

# PORTS
set_input_delay 6.667 -clock clk [get_ports {rst_n start idle}]
set_output_delay 6.667 -clock clk [get_ports {code[*] inj_en done busy count[*]}]
set_load 0.02 [all_outputs]

# rst_n, start and idle are asynchronous to clk and each enters through two flip-flops.
set_false_path -from [get_ports {rst_n start idle}]
