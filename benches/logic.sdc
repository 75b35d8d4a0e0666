# CLOCKS
# div32 and div64 at the divider's top input of 5.8 GHz, which the band search visits
create_clock -name clk_ref2 -period 12.8 [get_ports clk_ref2]
create_clock -name div32 -period 5.5 [get_ports div32]
create_clock -name div64 -period 11.0 [get_ports div64]

# the domains meet only through two-flop synchronisers on Gray counts and levels
set_clock_groups -asynchronous -group clk_ref2 -group div32 -group div64

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {rst_n q[*] lead reg_addr[*] reg_wdata[*] reg_we}]
set_load 0.01 [all_outputs]

# rst_n is asserted asynchronously and released through the reset synchronisers
set_input_delay -clock clk_ref2 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# q and lead settle 3 ns after the clk_ref2 rise that starts the vernier and hold until the next rise
set_input_delay -clock clk_ref2 -max 3.0 [get_ports {q[*] lead}]
set_input_delay -clock clk_ref2 -min 0.0 [get_ports {q[*] lead}]

# register bus, launched and sampled on the clk_ref2 rise, 3 ns each side for its flops and wires
set_input_delay -clock clk_ref2 3.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay -clock clk_ref2 3.0 [get_ports {reg_rdata[*]}]

# codes, enables and dither settle 2 ns before the clk_ref2 rise that the TDC and DCO act on
set_output_delay -clock clk_ref2 2.0 [get_ports {coarse[*] fine[*] en_bias en_dco en_div en_tdc en_buf div_restart dither[*] lock cal_fail}]
set_output_delay -clock div64 2.0 [get_ports {mon_count[*] mon_ref_lost mon_freq_ok}]
