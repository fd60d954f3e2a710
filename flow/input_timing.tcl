# ==============================================================================
# input_timing.tcl  setup and hold of the routed controller's inputs
# ==============================================================================

# openroad -no_init -exit flow/input_timing.tcl, with LIBERTY and WORK set
set results $::env(WORK)/results/sky130hd/sram_ctrl/base

read_liberty $::env(LIBERTY)
read_db      $results/6_final.odb
read_sdc     flow/sram_ctrl.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef    $results/6_final.spef

# Worst setup and hold path from each input group
foreach group {ce we addr* din* rst_n} {
    puts "inputs $group"
    report_checks -from [get_ports $group] -path_delay max -format end -digits 3
    report_checks -from [get_ports $group] -path_delay min -format end -digits 3
}
