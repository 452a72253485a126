#!/usr/bin/env tclsh
# gf_seq through the stock OpenROAD flow (sky130hd), then timing one corner at a time
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work $root/build/flow
set config $root/flow/gf_seq/config.mk
set session $root/flow/gf_seq/corner.tcl
set sdc $root/flow/gf_seq/constraint.sdc

proc fail {msg} {
  puts "seq_flow: $msg"
  exit 1
}

# run a command into a log, bounded in time; show the log's end on failure
proc run {what seconds log args} {
  set t0 [clock seconds]
  if {[catch {exec timeout $seconds {*}$args >& $log} err opts]} {
    set code [lindex [dict get $opts -errorcode] end]
    if {[catch {exec tail -n 25 $log} tail]} { set tail "" }
    if {$code eq "124"} { fail "$what: timed out after $seconds s (log $log)\n$tail" }
    fail "$what failed (exit $code, log $log)\n$tail"
  }
  puts "seq_flow: $what done in [expr {[clock seconds] - $t0}] s"
}

proc need {path} {
  if {![file isfile $path] || [file size $path] == 0} { fail "missing or empty $path" }
}

# tools and kit
foreach v {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
}
foreach tool {make timeout yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}
need $::env(FLOW_HOME)/Makefile
set make [list make --no-print-directory -C $work -f $::env(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$config WORK_HOME=$work]

# a fresh run: nothing of an earlier one is read
foreach dir {logs objects reports results} {
  file delete -force $work/$dir/sky130hd/gf_seq
}
file delete -force $work/sta
file mkdir $work

# the flow's own folders and corner libraries
set dirs [dict create]
set vars {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}
if {[catch {exec {*}$make {*}[lmap v $vars {string cat print- $v}] 2>@1} out]} {
  fail "flow variables: $out"
}
foreach line [split $out \n] {
  if {[regexp {^([A-Z_]+): (\S+)$} $line -> key value] && $key in $vars} {
    dict set dirs $key $value
  }
}
foreach v $vars {
  if {![dict exists $dirs $v]} { fail "flow variable $v not printed:\n$out" }
}
set results [dict get $dirs RESULTS_DIR]
set reports [dict get $dirs REPORTS_DIR]
set logs [dict get $dirs LOG_DIR]
need [dict get $dirs SLOW_LIB_FILES]
need [dict get $dirs FAST_LIB_FILES]

# stock flow: synthesis to finish
run "flow (synthesis to finish)" 1800 $work/flow.log {*}$make finish
need $results/6_final.odb
need $results/6_final.gds
need $logs/5_2_route.log

# routing violations: the final report against the router's last count
set rpt $reports/5_route_drc.rpt
if {![file isfile $rpt]} { fail "missing detailed route report $rpt" }
set violations 0
set fh [open $rpt]
foreach line [split [read $fh] \n] {
  if {[string match "violation type: *" $line]} {
    incr violations
  } elseif {![regexp {^\s*$|^\s+srcs: |^\s+bbox = .* on Layer \S+$} $line]} {
    fail "unparsed line in $rpt: '$line'"
  }
}
close $fh
set fh [open $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)\.} [read $fh]]
close $fh
if {[llength $counts] == 0} { fail "no violation count in $logs/5_2_route.log" }
set last [lindex $counts end]
if {$last != $violations} {
  fail "$rpt lists $violations violations, the router's last count is $last"
}

# slow with max RC, fast with min RC
set rcx $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set corners [dict create \
  slow [list [dict get $dirs SLOW_LIB_FILES] $rcx/rules.openrcx.sky130A.max.calibre] \
  fast [list [dict get $dirs FAST_LIB_FILES] $rcx/rules.openrcx.sky130A.min.calibre]]
set figures [dict create]
dict for {corner views} $corners {
  lassign $views lib rules
  need $rules
  set ::env(GF_CORNER) $corner
  set ::env(GF_LIB) $lib
  set ::env(GF_RCX) $rules
  set ::env(GF_ODB) $results/6_final.odb
  set ::env(GF_SDC) $sdc
  set ::env(GF_OUT) $work/sta/$corner
  set log $work/sta_$corner.log
  run "timing at $corner" 600 $log openroad -exit -no_init -threads 1 $session
  set fh [open $log]
  set text [read $fh]
  close $fh
  foreach name {setup_slack_ns hold_slack_ns cells core_area_um2} {
    set found [regexp -all -inline -line "^figure $name (\\S+)$" $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
      fail "timing at $corner: no single figure $name in $log"
    }
    dict set figures $corner $name [lindex $found 1]
  }
}

foreach name {cells core_area_um2} {
  if {[dict get $figures slow $name] != [dict get $figures fast $name]} {
    fail "$name differs between the corner sessions"
  }
  puts "$name = [dict get $figures slow $name]"
}
dict for {corner values} $figures {
  puts "setup_slack_${corner}_ns = [dict get $values setup_slack_ns]"
  puts "hold_slack_${corner}_ns = [dict get $values hold_slack_ns]"
}
puts "violations = $violations"
foreach name {setup_slack_ns hold_slack_ns} {
  set worst [tcl::mathfunc::min {*}[lmap c {slow fast} {dict get $figures $c $name}]]
  puts [format "%s = %.3f" $name $worst]
}
