# Routed logic at one Liberty view: extracted wires, then slack or power
set out $::env(REPORT_DIR)

read_db $::env(ROUTED_ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)

# wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/routed.spef
read_spef $out/routed.spef
set_propagated_clock [all_clocks]

# timing
check_setup -verbose > $out/check_setup.txt
report_worst_slack -max -digits 4 > $out/worst_max.txt
report_worst_slack -min -digits 4 > $out/worst_min.txt
report_checks -path_delay max -format full_clock_expanded -digits 4 > $out/path_max.txt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $out/path_min.txt

# power
report_power -digits 6 > $out/power.txt

# size, fillers left out
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] }]
}
set die [$block getDieArea]
set size [open $out/size.txt w]
puts $size "cells $cells"
puts $size "cell_area_um2 [expr { $cell_area / $micron / $micron }]"
puts $size "die_width_um [expr { double([$die dx]) / $micron }]"
puts $size "die_height_um [expr { double([$die dy]) / $micron }]"
close $size
