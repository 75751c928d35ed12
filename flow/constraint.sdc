# ==============================================================================
# constraint.sdc        sequencer timing constraints
# ==============================================================================

current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.01 [all_outputs]

set_input_delay  2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n asserts without a clock and is released through rst_meta and
# rst_sync_n, so its arcs into their reset pins are not timed.
set_false_path -from [get_ports rst_n] \
               -to   [get_pins {rst_meta*/RESET_B rst_sync_n*/RESET_B}]

# pd_req is asynchronous to clk. It is sampled by pd_meta, and it opens the
# clock gate directly, where a late or short first pulse is harmless because
# pd_sync is still high for two edges and pd_meta is a synchroniser's first
# stage.
set_false_path -from [get_ports pd_req] \
               -to   [get_pins {pd_meta*/D clock_gate/GATE}]

# dir_req is asynchronous and enters its two-flop synchroniser at dir_meta
set_false_path -from [get_ports dir_req] \
               -to   [get_pins {dir_meta*/D}]

# The phase bits are asynchronous and enter two-flop synchronisers at
# phase_meta. A word is taken only when two samples agree.
set_false_path -from [get_ports {phase*}] \
               -to   [get_pins {phase_meta*/D}]
