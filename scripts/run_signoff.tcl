#!/usr/bin/env tclsh
# `signoff run` on every configuration in signoff/, side by side; ends with 'N passed, N failed'.
# PASS or OPEN passes; FAIL, ERROR, no verdict or a crash fails.
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts "no configuration in signoff/"
    puts "0 passed, 1 failed"
    exit 1
}
file mkdir build
set t0 [clock seconds]
set running 0
foreach cfg $configs {
    set name [file rootname [file tail $cfg]]
    set log($cfg) build/$name.signoff.log
    set out($cfg) [open $log($cfg) w]
    if {[catch {open "|signoff run $cfg 2>@1" r} pipe]} {
        set status($cfg) "cannot start signoff: $pipe"
        close $out($cfg)
        continue
    }
    set pipes($cfg) $pipe
    incr running
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list copy $cfg]
}

proc copy {cfg} {
    global pipes out status running t0
    set pipe $pipes($cfg)
    puts -nonewline $out($cfg) [read $pipe]
    if {![eof $pipe]} return
    close $out($cfg)
    fconfigure $pipe -blocking 1
    set status($cfg) "exit status 0"
    if {[catch {close $pipe} err opts]} {
        set code [dict get $opts -errorcode]
        set status($cfg) [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : $err}]
    }
    puts "-- $cfg ended after [expr {[clock seconds] - $t0}] s"
    flush stdout
    incr running -1
}
while {$running > 0} { vwait running }

set passed 0
set failed 0
foreach cfg $configs {
    puts "== signoff run $cfg"
    set verdict ""
    if {[file exists $log($cfg)]} {
        set f [open $log($cfg)]
        while {[gets $f line] >= 0} {
            puts $line
            if {[regexp {^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)} $line -> v]} { set verdict $v }
        }
        close $f
    }
    if {($verdict eq "PASS" || $verdict eq "OPEN") && $status($cfg) eq "exit status 0"} {
        incr passed
    } else {
        puts "$cfg: verdict '$verdict', $status($cfg)"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
