# ==============================================================================
# synth.tcl  maps sram_ctrl onto sky130_fd_sc_hd
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source  $::env(SYNTH_SOURCE)
set output  $::env(SYNTH_OUTPUT)

# Generic synthesis, with the kit cells that the RTL names kept as black boxes
read_liberty -lib $liberty
read_slang -D SYNTHESIS $source
synth -top sram_ctrl -flatten

# Kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# An output that is only a copy of another net gets a kit buffer, because a
# SPICE subcircuit cannot join two of its ports without a device.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

stat -liberty $liberty
write_verilog -noattr -noexpr $output
