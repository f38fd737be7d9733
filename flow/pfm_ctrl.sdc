# ============================================================================
# pfm_ctrl.sdc  timing constraints of the PFM control logic
# ============================================================================
# Every input but clk is asynchronous to the clock; the outputs are the only
# synchronous ports.

# clock: 32 MHz, gated by en and the clock gate, propagated through both
create_clock -name clk -period 31.25 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# en and clk come from the pins with the bench's 1 ns edges; set, pk and zc
# from the comparators' minimum-size output stages.
set_input_transition 1.0 [get_ports {clk en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {set pk zc}]
# a driver's input buffer (2 fF) and about 100 um of wire
set_load 0.02 [all_outputs]

# synchronous outputs
# The analog blocks behind the outputs hold no clock: each output settles
# within 11.25 ns of the clock pin's edge. pon, non, pken and zcen get the
# same bound as a path delay, since an output delay on them would also be
# taken from their hand-over budget below.
set_output_delay -clock clk -max 20.0 [get_ports {act boost}]
set_output_delay -clock clk -min 0.0 [get_ports {act boost}]
set_max_delay 11.25 -from [get_clocks clk] -to [get_ports {pon non pken zcen}]

# asynchronous inputs
# en resets every register asynchronously and its release passes the
# rst_meta, rst_n synchroniser; set passes the set_meta, set_sync
# synchroniser, and both reach the clock gate's latch, which holds its
# enable while the clock is high. Their paths are bounded to one period so
# that each synchroniser keeps a cycle to settle; hold has no meaning.
set_max_delay 31.25 -ignore_clock_latency -from [get_ports {en set}]
set_false_path -hold -from [get_ports {en set}]

# unclocked hand-overs
# pk and zc act on the phase flops' asynchronous set and reset pins, so no
# clock edge lies between them and the driver. The PK-to-PMOS path has 25 to
# 30 ns and the comparator takes most of it: the logic gets 3 ns to pon,
# non, pken and zcen, and one period to the clock gate's enable.
set_max_delay 3.0 -from [get_ports {pk zc}] -to [get_ports {pon non pken zcen}]
set_max_delay 31.25 -ignore_clock_latency -from [get_ports {pk zc}]
set_false_path -hold -from [get_ports {pk zc}]

# direct hand-over enable
# set_fall, the falling-edge copy of set_sync, reaches the on-phase flop's
# set pin only while zc is high, so its path through that pin to the outputs
# is a hand-over, timed from zc above; its recovery against the rising edge
# stays timed.
set_false_path -from [get_cells {set_fall*}] -to [all_outputs]
