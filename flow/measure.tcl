# ==============================================================================
# measure.tcl  slack, cells and core area of the routed block
# ==============================================================================

set corner  $::env(MEASURE_CORNER)
set results $::env(RESULTS_DIR)

proc figure {name value} {
    puts "$name = $value"
}

# ------------------------------------------------------------------------------
# Routed block at one corner
# ------------------------------------------------------------------------------

set key     [string toupper $corner]
set spef    $results/6_final_$corner.spef

read_db $results/6_final.odb
foreach library $::env(${key}_LIB_FILES) {
    read_liberty $library
}

define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(${key}_RCX_RULES)
write_spef $spef

# The port delays of the SDC need the extracted clock tree, and its port
# loads are timed wrongly until the SPEF is read again.
read_spef $spef
set ::clock_tree_built 1
source $::env(MOBILITYSENSE_SDC)
read_spef $spef

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

figure constraints_clean [check_setup -verbose]
figure setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]
figure hold_slack_ns  [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]

report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3

# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------
# Fill and tap cells have no signal pin and are left out of the count.

set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    foreach terminal [[$instance getMaster] getMTerms] {
        if {[$terminal getSigType] in {SIGNAL CLOCK}} {
            incr cells
            break
        }
    }
}
set microns [$block getDbUnitsPerMicron]

figure cells $cells
figure core_area_um2 [format %.2f [expr {double([[$block getCoreArea] area]) / $microns / $microns}]]
