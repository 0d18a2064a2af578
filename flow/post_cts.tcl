# timing repair after the clock tree, on the propagated clock
set ::clock_tree_built 1
source $::env(WAKE_CTRL_SDC)

# The tree's root buffer only passes the clock gate's output on to the two leaf buffers, which
# the gate can drive itself, and it leaks 18 nA in power-down at fast, 125 C, so it is removed.
set block [ord::get_db_block]
set roots {}
foreach inst [$block getInsts] {
    if {[string match "clkbuf_0_*" [$inst getName]]} {
        lappend roots [$inst getName]
    }
}
if {[llength $roots] != 1} {
    error "expected one clock tree root buffer, found [llength $roots]"
}
remove_buffers [get_cells $roots]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
