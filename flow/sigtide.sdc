# CLOCKS
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name div_clk -period 8.547 [get_ports div_clk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# DRIVE AND LOAD
set data_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports {ref_clk div_clk rst_n}] $data_inputs]
set_load 0.010 [all_outputs]

# APB AND CONTROLS ON REF_CLK
set ref_outputs [get_ports {prdata[*] pready lock lol band[*] icp_trim[*] vtc_trim[*] cal_en cal_sel[*] pfd_en cp_en ldo_en vco_en}]
set_input_delay -clock ref_clk -max 3.0 $data_inputs
set_input_delay -clock ref_clk -min 0.5 $data_inputs
set_output_delay -clock ref_clk -max 3.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# MODULUS TO THE DIVIDER
# The MMD samples p late in its cycle, and p must be stable 4 ns after the
# rising div_clk edge, which leaves the rest of the 8.547 ns period outside.
set_output_delay -clock div_clk -max [expr {8.547 - 4.0}] [get_ports {p[*]}]
set_output_delay -clock div_clk -min 0.0 [get_ports {p[*]}]

# ASYNCHRONOUS RESET
# rst_n reaches only the clear pins of the three reset synchronisers, which
# release on their own clock, so it keeps a bound and loses its hold check.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CLOCK CROSSINGS
# Each crossing keeps a 5 ns bound, well under the 8.547 ns div_clk period,
# and loses its hold check, which has no meaning between unrelated clocks.

# The request enters the first stage of a two-flop synchroniser on div_clk.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_pins {divctl.req_meta*/D}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_pins {divctl.req_meta*/D}]

# The configuration words are held from the request's rise to the
# acknowledge's rise and are taken two div_clk cycles after req_meta, so the
# bound keeps them settled before the synchronised request enables them.
set handshake_data [get_pins {divctl.integer_part*/D divctl.fraction*/D divctl.spread_en*/D divctl.spread_step*/D}]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $handshake_data
set_false_path -hold -from [get_clocks ref_clk] -to $handshake_data

# The acknowledge enters the first stage of a two-flop synchroniser on ref_clk.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div_clk] -to [get_pins {ack_sync.meta*/D}]
set_false_path -hold -from [get_clocks div_clk] -to [get_pins {ack_sync.meta*/D}]

# The Gray count is sampled on the falling ref_clk edge. The bound
# keeps the skew between its bits under one div_clk period, so each sample
# catches at most one bit in flight.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div_clk] -to [get_pins {lock_detect.gray_meta*/D}]
set_false_path -hold -from [get_clocks div_clk] -to [get_pins {lock_detect.gray_meta*/D}]
