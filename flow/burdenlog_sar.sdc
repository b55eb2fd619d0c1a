# SAR logic constraints

# Clock from the CLK pin
create_clock -name clk -period 1000 [get_ports clk]

# CLK and RST_N come from pins with 5 ns edges
set_input_transition 5 [get_ports {clk rst_n}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator output
# COMP moves only after a rising STROBE, which this logic launches at a clock edge, so 0 ns is a safe floor.
# The comparator decides within about 100 ns of that edge at the slow corner, and 800 ns leaves it eight
# times that while the trial registers still get 200 ns.
set_input_delay -clock clk -min 0 [get_ports comp]
set_input_delay -clock clk -max 800 [get_ports comp]

# The SR latch that drives COMP pulls up through two parallel pfets and down through two series nfets, as a NAND2 does.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports comp]

# Asynchronous reset
# RST_N has no phase relation to CLK, so its hold and removal checks are cut. The 20 ns bound keeps the
# release spread over the registers small against the half cycle.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Switch drivers of the DAC and comparator
# Outputs launch on both edges (bottom_release is a falling-edge register). A 450 ns delay against each edge
# makes every output settle within 50 ns of the edge that launched it, 3 % of the 1.5 us before the first
# strobe. The inverters latch nothing, so the minimum is 0 ns.
set analog_outputs [get_ports {sample sample_top precharge strobe dp[*]}]
set_output_delay -clock clk -max 450 $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs
set_output_delay -clock clk -clock_fall -max 450 -add_delay $analog_outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $analog_outputs

# Each output drives one transistor inverter of about 5 fF with its wire.
set_load 0.005 $analog_outputs

# Result to the user's logic
# The user's logic runs on the same clock and keeps half the period for its own input path. Each output
# drives a few of its gates and their route, about 10 fF.
set user_outputs [get_ports {code[*] done}]
set_output_delay -clock clk -max 500 $user_outputs
set_output_delay -clock clk -min 0 $user_outputs
set_load 0.01 $user_outputs
