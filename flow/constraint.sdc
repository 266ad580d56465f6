# tx_ctrl constraints, ps and fF
current_design tx_ctrl

# Clocks
create_clock -name pclk -period 2000 [get_ports pclk]
create_clock -name word_clk -period 2000 [get_ports word_clk]
create_clock -name byte_clk -period 500 [get_ports byte_clk]

# Comparator clock
# The toggle flop divides pclk by two. The clock is defined on the output port, after the
# port buffer, because one on the flop's own output stops the clock tree builder.
create_generated_clock -name cmp_clk -source [get_ports pclk] -divide_by 2 [get_ports cmp_clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# APB and margin interface
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] margin_count[*] margin_valid}]
set_input_delay -clock pclk -max 400 $apb_inputs
set_input_delay -clock pclk -min 100 $apb_inputs

set pclk_outputs [get_ports {prdata[*] pready pslverr margin_req margin_threshold[*] \
    cmp_trim[*] cmp_sel[*] rep_on[*] rep_trim_p[*] rep_trim_n[*]}]
set_output_delay -clock pclk -max 400 $pclk_outputs
set_output_delay -clock pclk -min 0 $pclk_outputs

# Comparator output
# q changes after the rising cmp_clk and is sampled on the pclk edge at which cmp_clk falls,
# so the comparator has half a cmp_clk period. The delays count from cmp_clk at the port: the
# comparator is given 1 ns of the 2 ns, and its decision takes at least 200 ps.
set_input_delay -clock cmp_clk -max 1000 [get_ports cmp_out]
set_input_delay -clock cmp_clk -min 200 [get_ports cmp_out]

# Word input and byte output
set_input_delay -clock word_clk -max 400 [get_ports {word[*]}]
set_input_delay -clock word_clk -min 100 [get_ports {word[*]}]

# Settle the byte within 265 ps of byte_clk, the change time that the serializer is timed with
set_output_delay -clock byte_clk -max 235 [get_ports {byte[*]}]
set_output_delay -clock byte_clk -min 0 [get_ports {byte[*]}]

# Driver controls
# The selects and trims are static levels to a driver that takes no clock of ours, so only a
# bound of one pclk period is kept and no hold check.
set driver_controls [get_ports {sel_main[*] sel_pre[*] sel_post[*] trim_p[*] trim_n[*]}]
set_max_delay 2000 -to $driver_controls
set_false_path -hold -to $driver_controls

# Reset
# presetn is asynchronous and is released in each domain through a two-stage reset
# synchronizer, so it keeps a bound of one byte period and no removal check.
set_input_delay -clock pclk 0 [get_ports presetn]
set_max_delay 500 -ignore_clock_latency -from [get_ports presetn]
set_false_path -hold -from [get_ports presetn]

# Mode handshake between pclk and word_clk
# The request and acknowledge cross through two-stage synchronizers, and the shadow word is
# held until acknowledged, so each direction keeps a bound of one period and no hold check.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks word_clk]
set_max_delay 2000 -ignore_clock_latency -from [get_clocks word_clk] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks word_clk]
set_false_path -hold -from [get_clocks word_clk] -to [get_clocks pclk]
