source /opt/signoff/sdc.tcl

set period 62.5
set half [expr {$period / 2}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every control output drives one kit gate input in the analog core (buf_2 A
# is 1.7 fF) plus a few fF of wire. dac_en reaches two and2b_1 and two
# and3_2 inputs, trk_in two and2b_1 inputs. data and valid are given the
# same single-gate load at the host.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 [get_ports cmp]
set_load 0.005 [all_outputs]
set_load 0.008 [get_ports trk_in]
set_load 0.011 [get_ports dac_en]

set outside [at_mean_arrival clk]

# COMPARATOR CLOCK
# clk_cmp is clk through the clock gate, timed here as data. Its rising edge
# must leave the port within 1.5 ns of the registers' clock, which the cmp
# budget below assumes. Its falling edge and hold carry no requirement.
set_output_delay {*}$outside -max -rise [expr {$period - 1.5}] [get_ports clk_cmp]

# COMPARATOR INPUT
# The SR latch settles at most 15 ns after clk_cmp rises, and 2 ns are added
# for the clock gate, the port and the core's buf_2 on clk_cmp. The latch
# holds until the next rise, long after the falling edge that samples cmp.
set_input_delay {*}$outside -max 17.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# RESET
# rst_n is asynchronous and only clears the two synchroniser flops, which
# also absorb its release. Its wire keeps a bound and no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ANALOG CONTROLS
# The DAC needs 26 ns of settling before the next comparator edge, which
# leaves the logic 5.25 ns after either clock edge. Both edges are
# referenced, so a control launched on a rising edge is held to the same
# window, which also keeps trk_cm ahead of trk_in at c4.
set controls [get_ports {trk_cm trk_in dac_en dac_p[*] dac_n[*]}]
set_output_delay {*}$outside -max [expr {$half - 5.25}] $controls
set_output_delay {*}$outside -max [expr {$half - 5.25}] -clock_fall -add_delay $controls
set_output_delay {*}$outside -min 0.0 -add_delay $controls
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $controls

# HOST OUTPUTS
# The host samples data and valid on the next rising edge and keeps half the
# period for its own wiring and setup.
set_output_delay {*}$outside -max $half [get_ports {data[*] valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {data[*] valid}]
