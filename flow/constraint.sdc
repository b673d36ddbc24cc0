current_design fostile_logic

# clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# APB at 100 MHz, a customary peripheral bus rate at 130 nm and twice clk_ref.
# A slower bus only widens the budgets.
create_clock -name pclk -period 10.0 [get_ports pclk]

# div is bounded at 125 MHz, a ring at 750 MHz over the least N of 6, which is
# above the covered range at every corner.
create_clock -name div -period 8.0 [get_ports div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set ref_side [at_mean_arrival clk_ref]
set apb_side [at_mean_arrival pclk]
set div_side [at_mean_arrival div]

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay {*}$apb_side -max 3.0 $apb_inputs
set_input_delay {*}$apb_side -min 0.0 $apb_inputs
set_output_delay {*}$apb_side -max 3.0 $apb_outputs
set_output_delay {*}$apb_side -min 0.0 $apb_outputs

set analog_outputs [get_ports {band_t[*] fine[*] prop_sel[*] n[*] pfd_en hold holdb word[*] band[*]
                               lock good lol ref_lost cal_fail busy clk_en}]
set_output_delay {*}$ref_side -max 4.0 $analog_outputs
set_output_delay {*}$ref_side -min 0.0 $analog_outputs

# early leaves the BBPD latch that div clocks
set_input_delay {*}$div_side -max 1.0 [get_ports early]
set_input_delay {*}$div_side -min 0.2 [get_ports early]

# up and dn leave the PFD, which either clock can set or clear; the falling edge of
# clk_ref takes them into a synchroniser
set_input_delay {*}$ref_side -max 1.0 [get_ports {up dn}]
set_input_delay {*}$ref_side -min 0.2 [get_ports {up dn}]

set_input_delay {*}$ref_side 0.0 [get_ports rst_n]
set_input_delay {*}$apb_side 0.0 [get_ports presetn]

# Both resets are asserted asynchronously and released through two flops in
# each domain, so they keep a bound of half a reference cycle and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n presetn}]
set_false_path -hold -from [get_ports {rst_n presetn}]

# Every crossing is a two-flop synchroniser, a toggle handshake whose payload
# stays still until it is acknowledged, or the gray count of div edges. Each
# is bounded by the faster clock's period, which keeps the gray count to one
# bit in flight, and has no hold check.
foreach {from to bound} {
  pclk    clk_ref 10.0
  clk_ref pclk    10.0
  div     clk_ref 8.0
  clk_ref div     8.0
  div     pclk    8.0
} {
  set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
