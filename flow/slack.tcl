define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb

# PARASITICS
# Slow is judged with maximum RC and fast with minimum RC, each from its own extraction.
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
define_process_corner -ext_model_index 0 X
foreach {corner rc} {slow max fast min} {
  extract_parasitics -ext_model_file $rules.$rc.calibre
  write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
}
proc read_parasitics {} {
  foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
  }
}

# CONSTRAINTS
# The SPEF is read again after the SDC because a load set later is timed wrongly until then.
set ::clock_tree_built 1
read_parasitics
read_sdc $::env(CAL_SDC)
read_parasitics

# SLACK
set report [open $::env(REPORTS_DIR)/cal_slack.rpt w]
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -corner $corner -$side]
    if {$slack > 1e20} {
      error "no $check path at the $corner corner"
    }
    puts $report [format "%s %s %.4f" $corner $check $slack]
    report_checks -corner $corner -path_delay $side -format full_clock_expanded
  }
}

# SIZE
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE"} {
    incr cells
  }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts $report "cells $cells"
puts $report [format "core_area_um2 %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
close $report
