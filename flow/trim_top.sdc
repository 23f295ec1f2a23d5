# Trim register and OTP read path constraints

current_design trim_top

# Fastest controller clock, 20 MHz
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Controller and OTP ports, a fifth of the period each way
set_input_delay 10 -clock clk [get_ports {load code_in[*] otp_data[*] otp_ready}]
set_output_delay 10 -clock clk [get_ports {trim[*] request trim_error otp_strobe otp_address[*]}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# Asynchronous reset
# por_n comes from the analog POR at any time. The register releases it through
# its own two stages, and the read path's flops hold still until request rises
# after those stages, so no flop takes a data edge near the release.
set_false_path -from [get_ports por_n]

# On-chip variation, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
