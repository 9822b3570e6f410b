current_design ctrl

set ref_period 4000
set div_period 4000
# The flow meets 150 ps with 2 ps of setup slack at the slow corner, so the cnt period keeps
# 10 ps in hand. The period search sets CNT_PERIOD_PS.
set cnt_period 160
if {[info exists ::env(CNT_PERIOD_PS)]} {
  set cnt_period $::env(CNT_PERIOD_PS)
}
set cnt_crossing 333
set io_delay [expr {0.2 * $ref_period}]

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div -period $div_period [get_ports div]
create_clock -name cnt -period $cnt_period [get_ports cnt]

# ports
set data_inputs [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]
set_input_delay -max $io_delay -clock ref_clk $data_inputs
set_input_delay -min 0 -clock ref_clk $data_inputs
set_output_delay -max $io_delay -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# The detector's CMP settles a few hundred ps after the rising REF edge of its decision, and the
# logic samples it on the falling edge.
set_input_delay -max $io_delay -clock ref_clk [get_ports dcc_cmp]
set_input_delay -min 0 -clock ref_clk [get_ports dcc_cmp]

# The three clocks are asynchronous, so each crossing into ref_clk is held to one source period
# of data path (the bus skew bound of the Gray and Johnson samples) and has no hold check.
# cnt_crossing stays at the 333 ps of the fastest cnt in use when cnt_period is set shorter.
set_max_delay -ignore_clock_latency $cnt_crossing -from [get_clocks cnt] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks cnt] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]

# The watchdog's single-bit flags cross between ref_clk and div through two flip-flops, so they
# are held to one div period of data path. The watchdog flag also reaches reg_rdata[14] while REF is
# stopped, where the ref_clk output delay comes on top of that bound.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]
set_max_delay -ignore_clock_latency [expr {$io_delay + $div_period}] -from [get_clocks div] -to [get_ports {reg_rdata[14]}]

# rst_n is asserted asynchronously and released through two flip-flops in each domain, so its
# paths get a bound of half a REF period and no removal check.
set_input_delay 0 -clock ref_clk [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {$ref_period / 2}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
