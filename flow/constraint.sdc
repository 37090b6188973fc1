# wurx_ctrl timing constraints: CLK5, the receiver's analog blocks, the comparator and the pins
# Units of the sky130_fd_sc_hd Liberty, ns and pF. Read by the flow at every step and by sta.tcl.

# Port budgets of on-chip neighbours count from the mean clock arrival at this block's registers
# (at_mean_arrival: '-clock clk' before the clock tree, a reference pin after it).
source /opt/signoff/sdc.tcl

current_design wurx_ctrl

# CLK5: 5 MHz from the bench, both edges used (qclk's samples and the strobe on the falling edge).
set clk_period 200.0
create_clock -name clk -period $clk_period -waveform {0 100} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }
# Jitter of a crystal-derived 5 MHz reference is tens of ps; 0.2 ns also covers supply noise on
# the clock's input buffer. Hold compares one edge with itself, where jitter cancels.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# The duty cycle is not constrained: the paths between the two edges keep over 80 ns of slack at
# the slow corner, so a 45/55 % CLK5 (10 ns off) is far from binding.

# On-chip variation: 5 % on every cell and net delay, late paths slower and early ones faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads.
set analog_out [get_ports {code[*] rh[*] trim[*] ftune[*] ph[*] cal q_off ramp_en kick pk_rst cmp_clk}]
set pin_out    [get_ports {data valid cal_done cal_err}]
set stored_in  [get_ports {load code_in[*] trim_in[*] rh_in[*] ftune_in[*]}]
# CLK5, qclk, rst_n and the stored calibration arrive through an input pad's core-side buffer or
# a neighbouring register: a drive-2 buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk qclk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $stored_in
# cmp comes from the comparator's SR latch, minimum-size gates: a drive-1 inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
# Each control enters an analog block's own input inverter (~3 fF of gate; ftune the trim bank's
# in the core) at the end of ~150 um of metal 2-3 from the controller to the core (~0.13 fF/um,
# ~20 fF): 25 fF.
set_load 0.025 $analog_out
# Each pin output drives an I/O pad's OUT input (sky130_ef_io gpiov2: 37 fF) over ~500 um to the
# pad ring (~60 fF): 0.1 pF.
set_load 0.1 $pin_out
# The analog blocks were simulated with 200 ps edges on these lines (co-simulation bridges): at
# most 0.5 ns at the slow corner keeps them near that at typical.
set_max_transition 0.5 $analog_out

set outside [at_mean_arrival clk]

# qclk: the bench makes it with CLK5 and it reaches this block's port within 2 ns of CLK5's
# rising edge either way (board and two input pads). Sampled on the falling edge, 100 ns on.
set_input_delay -clock clk -max 2.0 [get_ports qclk]
set_input_delay -clock clk -min -2.0 [get_ports qclk]

# cmp: the comparator decides after cmp_clk's rise, which follows CLK5's falling edge: cmp_clk's
# own budget below (5 ns), the decision (2.6 ns after the strobe at ss_hot, sampler bench) and
# 0.4 ns of wire back. It cannot change before the strobe: cmp_clk's fastest path plus the fastest
# decision is above 0.5 ns. Read on the next rising edge.
set_input_delay {*}$outside -clock_fall -max 8.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.5 [get_ports cmp]

# load and the stored calibration (code, trim, ramp height, ftune): held in CLK5-domain registers
# beside the controller, written while rst_n is low and read two cycles after its release. Their
# clock-to-output and wire at the slow corner is under 3 ns; the fastest clock-to-output of a
# sky130 register at ff is about 0.2 ns.
set_input_delay {*}$outside -max 3.0 $stored_in
set_input_delay {*}$outside -min 0.2 $stored_in

# The controls settle within 5 ns of the CLK5 edge, rising or falling, that launches them (2.5 %
# of the period, counted from the edge at this block's clock input), so that the quench slots, the
# ramp (300 ns to the strobe) and the strobe keep their timing. The analog blocks have no hold
# time; a control may not change before its edge reaches the registers.
set_output_delay {*}$outside -max 0.0 $analog_out
set_output_delay {*}$outside -min 0.0 $analog_out
set_max_delay 5.0 -to $analog_out

# data, valid, cal_done, cal_err: read by the host on CLK5's next rising edge at its pins (CLK5
# as it enters the chip). The output pad into ~20 pF of board (about 10 ns at the slow corner), the
# board and the host's input setup (5 ns): 20 ns. The pad's own delay covers the host's hold.
set_output_delay -clock clk -max 20.0 $pin_out
set_output_delay -clock clk -min 0.0 $pin_out

# rst_n is asynchronous: asserted at any time, and its release is retimed by the two-register
# synchroniser (rst_sync) before any state moves. Bounded, not cut: the release reaches every
# register within 10 ns (5 % of the period), far inside the two CLK5 cycles of the synchroniser.
# It has no input delay, since no clock edge launches it.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
# Its arrival against a clock edge is not defined, so it has no hold (removal) check.
set_false_path -hold -from [get_ports rst_n]
