#!/usr/bin/env tclsh
# Runs `signoff run` whole on every configuration in signoff/ (not the included *.limits.toml),
# prints each verdict and ends with the line 'N passed, N failed'. A configuration passes when its
# verdict is SIGNOFF PASS or SIGNOFF OPEN (all that failed is on signoff/pending); FAIL, ERROR, a
# missing verdict or a crash count as failed.
set passed 0
set failed 0
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts "no configuration in signoff/"
    puts "0 passed, 1 failed"
    exit 1
}
foreach cfg $configs {
    puts "== signoff run $cfg"
    flush stdout
    set verdict ""
    if {[catch {open "|signoff run $cfg 2>@1" r} pipe]} {
        puts "cannot start signoff: $pipe"
        incr failed
        continue
    }
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)} $line -> v]} { set verdict $v }
    }
    set rc [catch {close $pipe} err]
    if {($verdict eq "PASS" || $verdict eq "OPEN") && $rc == 0} {
        incr passed
    } else {
        puts "$cfg: verdict '$verdict', exit status $rc"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
