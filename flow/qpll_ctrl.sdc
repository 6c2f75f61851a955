# ---------------------------------------------------------------------------
# qpll_ctrl.sdc  timing constraints of the control logic
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
create_clock -name clk -period 16.0 [get_ports clk]
create_clock -name fb  -period 4.0  [get_ports fb]

# Sign-off derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set async_ports [get_ports {rst_n pd_err skew_hi}]
set reg_ports   [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets count from the mean clock arrival once the tree is built.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 4.0 $reg_ports
set_input_delay  {*}$outside -min 0.0 $reg_ports
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_input_delay  -clock clk 0.0 $async_ports

# ---------------------------------------------------------------------------
# Crossings between clk and fb
# ---------------------------------------------------------------------------
# clk and fb come from separate sources, so every path between them is
# asynchronous. Each one keeps a bound of one fb period instead of a clock
# group, which in OpenSTA would also drop the Gray bus limit below.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]

# The fb count changes on the falling edge of fb and must settle within half
# an fb period, so that the Gray code is still at every clk edge in lock.
# A pattern that matches nothing would drop the limit with only a warning.
set gray_inputs [get_pins counter.gray_meta*/D]
if {[llength $gray_inputs] == 0} {
  error "qpll_ctrl.sdc: no Gray synchroniser found in the netlist"
}
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks fb] -to $gray_inputs

# The watchdog drives locked and lol on its own while clk is stopped, and
# the receiver takes them as asynchronous status, so one clk period serves.
set_max_delay 16.0 -ignore_clock_latency -from [get_clocks fb] \
    -to [get_ports {locked lol}]

# Reset and the sensor inputs are asynchronous and enter through
# synchronisers, so they keep a bound and lose their hold check.
set_max_delay 4.0 -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports
