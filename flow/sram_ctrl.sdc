# ==============================================================================
# sram_ctrl.sdc  clock, port and address-lag constraints of sram_ctrl
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# Both edges launch: the address, data and rising toggles on the rising edge,
# the falling toggles on the falling edge.
create_clock -name clk -period 20.0 [get_ports clk]
set_input_transition 0.2 [get_ports clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------------------

# wl_en and pre_b are the clock itself, through an AND gated by a latch that
# is transparent only while clk is low. The latch output therefore moves only
# while the AND is held low, so its arc through C is disabled and OpenSTA
# times each output as the clock taken as data. The clock reaches the AND on
# pin A directly and on pin B behind the lag cells. The rising edge waits for
# pin B, and pin A ends the pulse at the falling edge. OpenSTA would take the
# earlier pin A for the rise too, so only the arc through B is timed, which is
# exact for the rise that the lag check needs and late for the fall.
set_disable_timing -from A -to X [get_cells {wl_en_and pre_b_and}]
set_disable_timing -from C -to X [get_cells {wl_en_and pre_b_and}]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set data_inputs [get_ports {ce we addr[*] din[*]}]

# The user's logic launches the command on the rising edge and settles it
# before the falling edge. ce could come later and still pass the latch in the
# low phase, but OpenSTA would then report that path at zero slack, as time
# borrowed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_input_delay -max  8.0 -clock clk $data_inputs
set_input_delay -min  0.5 -clock clk $data_inputs

# Reset is released after the rising edge and before the falling edge, which
# the flops of the falling edge need for recovery.
set_input_delay -max  5.0 -clock clk [get_ports rst_n]
set_input_delay -min  0.5 -clock clk [get_ports rst_n]

# Reset drives we_en and rd_en low at once, asynchronously.
set_false_path -from [get_ports rst_n] -to [all_outputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set gates     [get_ports {wl_en pre_b}]
set registers [get_ports {a[*] d[*]}]
set phases    [get_ports {we_en rd_en}]

# Each line reaches one kit buffer in the core, we_en a buf_8 and an inv_8.
set_load 0.005 [all_outputs]
set_load 0.025 [get_ports we_en]

# The gate-level access run at ss_cold measured 0.21 ns from the clock pin to
# wl_en, against the 1.0 ns that the access budget allots to this step, and
# the phase outputs 0.72 ns. The slow Liberty (1.44 V) times the same cells
# 1.5 to 3 times slower than that run, so the bounds are 2.0 ns for the
# gated clock and 3.0 ns for the registers. we_en and rd_en launch on either
# edge, and their bound counts from the launching edge.
set_max_delay 2.0 -from [get_clocks clk] -to $gates
set_max_delay 3.0 -from [get_clocks clk] -to $phases
set_min_delay 0.0 -from [get_clocks clk] -to [concat $gates $phases]

# A path delay on the address would hide its lag check below, so the address
# and data, launched on the rising edge alone, are bounded by output delays.
set_output_delay -max 17.0 -clock clk $registers
set_output_delay -min  0.0 -clock clk $registers

# ------------------------------------------------------------------------------
# Address lag
# ------------------------------------------------------------------------------

# wl_timing's replica carries 0.3 ns for an address that lands after wl_en.
# A later address opens the previous row in a write.
foreach port [get_ports {a[*]}] {
    set_data_check -rise_from [get_ports wl_en] -to $port -setup -0.3
}
