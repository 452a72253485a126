# one corner of the routed gf_seq (openroad session): extraction, derated timing
foreach v {GF_CORNER GF_LIB GF_RCX GF_ODB GF_SDC GF_OUT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "$v is not set" }
}
foreach f [list $::env(GF_LIB) $::env(GF_RCX) $::env(GF_ODB) $::env(GF_SDC)] {
  if {![file readable $f]} { error "missing $f" }
}
set out $::env(GF_OUT)
file mkdir $out

# this corner alone
read_liberty $::env(GF_LIB)
read_db $::env(GF_ODB)
read_sdc $::env(GF_SDC)
set_propagated_clock [all_clocks]

# corner extraction
define_process_corner -ext_model_index 0 $::env(GF_CORNER)
extract_parasitics -ext_model_file $::env(GF_RCX)
write_spef $out/gf_seq.spef
read_spef $out/gf_seq.spef

# annotation: only drivers with no load may lack parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set report [sta::redirect_string_end]
set part ""
foreach line [split $report \n] {
  if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> full]} continue
  if {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> part]} continue
  set name [string trim $line]
  if {$name eq ""} continue
  if {$part ne ""} { error "driver $name is partly annotated" }
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { error "annotation report: unparsed line '$line'" }
  # get_nets gives NULL for a pin on no net
  set net [get_nets -quiet -of_objects $pin]
  if {$net ni {"" NULL} && ([get_pins -quiet -of_objects $net -filter "direction == input"] ne ""
                     || [get_ports -quiet -of_objects $net -filter "direction == output"] ne "")} {
    error "net of $name has loads and no parasitics"
  }
}
if {![info exists full] || $part eq ""} { error "annotation report: unparsed\n$report" }

# constraints complete
sta::redirect_string_begin
check_setup -verbose
set report [sta::redirect_string_end]
if {[string trim $report] ne ""} { error "check_setup:\n$report" }

# worst paths, for the record
sta::redirect_file_begin $out/timing.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# slacks
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach s [list $setup $hold] {
  if {![string is double -strict $s] || abs($s) > 1e6} { error "no constrained path (slack $s)" }
}

# cells and core
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]
      && [get_lib_cells -quiet [$master getName]] ne ""} {
    incr cells
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts [format "figure setup_slack_ns %.3f" $setup]
puts [format "figure hold_slack_ns %.3f" $hold]
puts [format "figure cells %d" $cells]
puts [format "figure core_area_um2 %.1f" $core_um2]
