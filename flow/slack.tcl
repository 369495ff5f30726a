set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(RUN_DIR)/results/ihp-sg13g2/sar_controller/base
set libraries {slow sg13g2_stdcell_slow_1p08V_125C fast sg13g2_stdcell_fast_1p32V_m40C}

# DESIGN AT ONE CORNER
read_liberty $platform/lib/[dict get $libraries $::env(CORNER)].lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_DIR)/sar_controller.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3
report_check_types -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# SIZE
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
    incr cells
  }
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cells = $cells"
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
