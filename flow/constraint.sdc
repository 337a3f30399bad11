# sar_logic at 16 MHz

current_design sar_logic

set period 62.5
set half_period [expr {$period / 2}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# comparator decision
# The latch starts at the falling edge and may take 25 ns of the low half, so
# comp is given to the register as late as 56.25 ns and never before 31.25 ns.
set_input_delay -max [expr {$half_period + 25.0}] -clock clk [get_ports comp]
set_input_delay -min $half_period -clock clk [get_ports comp]

# reset
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports rst_n]
set_input_delay -min 0 -clock clk [get_ports rst_n]

# calibration request
# CAL comes from the host at any time and only reaches its two-flop synchroniser.
set_false_path -from [get_ports cal]

# array controls, shorting switch and trim
# The bottom plates settle in the high half, so the controls must switch
# within 5 ns of the rising edge. The trim lines and the shorting switch are
# held to the same edge, because a decision follows in the low half.
set array_controls [get_ports {sample dp[*] dn[*] cal_short trim[*] trim_half}]
set_output_delay -max [expr {$period - 5.0}] -clock clk $array_controls
set_output_delay -min 0 -clock clk $array_controls

# latch clock
# comp_clk follows both CLK edges through the OR gate, so it is given an output
# delay against each edge to hold either transition within 5 ns.
set_output_delay -max [expr {$half_period - 5.0}] -clock clk -clock_fall [get_ports comp_clk]
set_output_delay -min 0 -clock clk -clock_fall [get_ports comp_clk]
set_output_delay -max [expr {$half_period - 5.0}] -clock clk -add_delay [get_ports comp_clk]
set_output_delay -min 0 -clock clk -add_delay [get_ports comp_clk]

# code to the host
set host_outputs [get_ports {dout[*] dvalid}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $host_outputs
set_output_delay -min 0 -clock clk $host_outputs
