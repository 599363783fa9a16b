current_design pll_ctrl

# CLOCKS
# The kit's Liberty is in ps and fF.
set reference_period 3556
# fb_clk is the oscillator over 16. The highest band-15 frequency over the corners is
# 12.344 GHz (ff, vtune at VDD), 771.5 MHz at fb_clk; 800 MHz covers it with margin.
set feedback_period 1250

create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name fb_clk -period $feedback_period [get_ports fb_clk]
# ref_late is ref_clk delayed by about 1/16 of a cycle in lock_delay, an analog block, so
# the timer has no path between the two and it stands as a clock of its own.
create_clock -name ref_late -period $reference_period [get_ports ref_late]
# fb_late is fb_clk through a second lock_delay cell, and runs as fast as fb_clk.
create_clock -name fb_late -period $feedback_period [get_ports fb_late]

# ref_late and fb_late have no fixed phase to the other clocks or to each other. Their phase
# samples reach ref_clk through a two-flop synchroniser.
set_clock_groups -asynchronous -group {ref_clk fb_clk} -group ref_late -group fb_late

# fb_clk and ref_clk are asynchronous too, but OpenSTA drops a set_max_delay between clocks
# in different groups, and the Gray count needs one. They share a group, and each crossing
# between them is declared below.
# ref_clk into fb_clk: the reference toggle and lock, each through two flops in the watchdog
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb_clk]
# watchdog flag into ref_clk: a two-flop synchroniser, and the gating of lock, loss_of_lock
# and pfd_hold, which must act while ref_clk is stopped
set_false_path -from [get_cells watchdog.fired*] -to [get_clocks ref_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# GRAY COUNT CROSSING
# The Gray count is registered in fb_clk and sampled on the falling ref_clk edge. Its bits
# must arrive within one fb_clk period of one another, so that a sample sees at most one bit
# in flight.
set_max_delay $feedback_period -ignore_clock_latency \
    -from [get_clocks fb_clk] -to [get_cells count_sampler.gray_capture*]
set_false_path -hold -from [get_clocks fb_clk] -to [get_cells count_sampler.gray_capture*]

# PORTS
set io_budget [expr {0.2 * $reference_period}]
# a wire between blocks and a few gates
set output_load 5
# band drives the switches of all twelve ring stages, up to 48 fins a stage on band3.
set band_load 30

set synchronous_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
# rst_n asserts asynchronously and is released through two flops in each domain; pfd_up,
# pfd_dn and mon_out are sampled by two-flop synchronisers.
set asynchronous_inputs [get_ports {rst_n pfd_up pfd_dn mon_out}]

set_load $output_load [all_outputs]
set_load $band_load [get_ports band*]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max $io_budget $synchronous_inputs
set_input_delay {*}$outside -min 0 $synchronous_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Asynchronous inputs have no clock to be timed against.
set_false_path -from $asynchronous_inputs
