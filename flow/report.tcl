# worst slack at each corner and antenna violations of the routed wake_ctrl
set results $::env(WAKE_CTRL_RESULTS)

define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(WAKE_CTRL_SDC)
read_spef $results/6_final.spef

set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -corner $corner -max]
    set corner_hold [sta::worst_slack -corner $corner -min]
    puts [format "corner %s: setup slack %.4f ns, hold slack %.4f ns" $corner $corner_setup $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "antenna_violations = [check_antennas]"
