# Rows of the sign-off configurations and signoff's values.csv, for the sweep reports.

# [[spec]] rows, one line a key
proc read_rows {files} {
    set rows {}
    foreach file $files {
        set f [open $file]
        set row {}
        set in 0
        foreach line [split [read $f] \n] {
            if {[regexp {^\s*\[} $line]} {
                if {$in} { lappend rows $row }
                set in [expr {[string trim $line] eq {[[spec]]}}]
                set row {}
            } elseif {$in && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> k v]} {
                dict set row $k [string trim $v \"]
            }
        }
        if {$in} { lappend rows $row }
        close $f
    }
    return $rows
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set stat [expr {[dict exists $row statistic] ? "[dict get $row statistic] " : ""}]
    if {[dict exists $row min] && [dict exists $row max]} { return "$stat[dict get $row min] to [dict get $row max]$unit" }
    if {[dict exists $row min]} { return "${stat}at least [dict get $row min]$unit" }
    return "${stat}at most [dict get $row max]$unit"
}

# values.csv: row,where,value,unit,netlist (where may hold quoted commas)
proc read_csv {file} {
    set found {}
    if {![file exists $file]} { return $found }
    set f [open $file]
    gets $f
    while {[gets $f line] >= 0} {
        set p [split $line ,]
        if {[llength $p] >= 5} { dict set found [lindex $p 0] [lindex $p end-2] }
    }
    close $f
    return $found
}

# runs a command, echoing its output; returns its lines and exit status (1 if it cannot start)
proc run_logged {cmd} {
    set lines {}
    set rc 0
    if {[catch {open |[concat $cmd {2>@1}] r} pipe]} {
        return [list [list "cannot start signoff: $pipe"] 1]
    }
    while {[gets $pipe line] >= 0} { puts $line; flush stdout; lappend lines $line }
    if {[catch {close $pipe} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    return [list $lines $rc]
}
