# grelock logic constraints

current_design grelock_logic

# main domain: the reference divided by 4 (312.5 MHz / 4)
set clk_period 12.8
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# feedback domain: the output divided by 64, in quadrature; 11.4 ns covers the oscillator's
# highest reach (5.6 GHz), which a search or an unlocked loop can visit
set fb_period 11.4
create_clock -name fb_q0 -period $fb_period [get_ports fb_q0]
create_clock -name fb_q1 -period $fb_period -waveform [list [expr {$fb_period / 4}] [expr {3 * $fb_period / 4}]] \
    [get_ports fb_q1]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SoC and analog pins
set_input_delay [expr {$clk_period * 0.2}] -clock clk_ref [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]

# retime's clock
# ref_e is refrx's early tap of the reference, at fref, and the reference div4 makes clk_ref from the same edges.
# ref_e's rise leads clk_ref's at the logic's pin by 0.29 (fast), 0.42 (typ), 0.61 (slow_cold) and 0.63 ns (slow),
# from flow/ref_e.sp (refrx, the div4 and retime with grelock_core's loads at 312.5 MHz). The early latency takes the
# largest lead with margin (setup) and the late one a lead below the least (hold). The flow propagates every
# clock and then drops a virtual clock's network latency, so the lead is given as source latency.
create_clock -name ref_e -period [expr {$clk_period / 4}]
set_clock_latency -source -early -0.70 [get_clocks ref_e]
set_clock_latency -source -late -0.25 [get_clocks ref_e]

# Retime takes the release requests on the first ref_e rise after clk_ref's, so that all three release on one
# reference cycle. In the same deck a request at retime's pin 0.10 (fast), 0.14 (typ, slow) and 0.23 ns (slow_cold)
# ahead of that rise left the outputs undelayed, and at typ no request up to 0.22 ns after it was taken on it. These
# replace the clk_ref delays above with a 0.3 ns setup and no hold.
set_output_delay -max 0.3 -clock ref_e [get_ports {pd_en hold fb_rst}]
set_output_delay -min 0 -clock ref_e [get_ports {pd_en hold fb_rst}]

# Asserted at any time and released through grelock_rsync, so only the release is timed.
set_false_path -from [get_ports {rst_n en ref_ok}]

# Taken in by two-flop synchronisers (vwin comparators, req of the handshake).
set_false_path -from [get_ports {vwin_lo vwin_hi req}]

# we, addr and wdata are held by the four-phase handshake from before req rises until ack.
set_false_path -from [get_ports {we addr[*] wdata[*]}]

# The Gray counts cross to clk_ref through two-flop synchronisers. Each count changes one bit an
# edge, so only the spread between its bits matters: bound the path well inside a feedback period
# and leave hold to the synchroniser.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks {fb_q0 fb_q1}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks {fb_q0 fb_q1}] -to [get_clocks clk_ref]

# Nothing crosses from clk_ref to the feedback domain.
set_false_path -from [get_clocks clk_ref] -to [get_clocks {fb_q0 fb_q1}]
