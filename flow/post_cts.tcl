# ==============================================================================
# post_cts.tcl  wl_en held back to the address, then timing repair
# ==============================================================================

# ------------------------------------------------------------------------------
# Address lag
# ------------------------------------------------------------------------------

# The address flops' clock to Q is longer than the clock gate's AND, so wl_en
# would lead the address by more than the replica's margin. Delay cells ahead
# of pin B of both AND gates hold the rising edges of wl_en and pre_b back
# until every address bit meets its check, while pin A still ends them at the
# falling edge. repair_timing does not buffer the clock taken as data, so the
# cells are inserted here and kept untouched afterwards.
set lag_cell    sky130_fd_sc_hd__clkbuf_1
set lag_gates   {wl_en_and pre_b_and}
set lag_limit   12

proc address_slack {} {
    set worst 1e9
    foreach path [find_timing_paths -to [get_ports {a[*]}] -path_delay max \
                      -group_path_count 100 -endpoint_path_count 4] {
        if {[$path is_data_check]} {
            set worst [expr {min($worst, 1e9 * [$path slack])}]
        }
    }
    return $worst
}

# One chain for each gate
estimate_parasitics -placement
set count 0
while {[address_slack] < $::env(SETUP_SLACK_MARGIN) && $count < $lag_limit} {
    foreach gate $lag_gates {
        set origin [lmap value [[[ord::get_db_block] findInst $gate] getLocation] {ord::dbu_to_microns $value}]
        insert_buffer -buffer_cell $lag_cell -load_pins [get_pins $gate/B] \
            -buffer_name ${gate}_lag_$count -location $origin
        set_dont_touch [get_cells ${gate}_lag_${count}*]
    }
    incr count
    estimate_parasitics -placement
}
puts "address lag: $count delay cells, worst address slack [format %.3f [address_slack]] ns"

# ------------------------------------------------------------------------------
# Repair and legalisation
# ------------------------------------------------------------------------------

repair_timing_helper
detailed_placement
check_placement -verbose
