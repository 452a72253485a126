# The benches that matching moves, under fixed-seed mismatch at tt; writes docs/mismatch.md.
cd [file dirname [file dirname [file normalize [info script]]]]
source scripts/rows.tcl
# cores for signoff; SWEEP_JOBS sets it
set jobs [expr {[info exists ::env(SWEEP_JOBS)] ? $::env(SWEEP_JOBS) : 4}]

set benches {frame channel loop_acc wakeup acc_steps}
set samples 10
# --log: signoff's output saved from an earlier run whose folders are still in build/mismatch
set log ""
foreach {opt val} $argv {
    switch -- $opt {
        --benches { set benches [split $val ,] }
        --samples { set samples $val }
        --log { set log $val }
        default { puts stderr "usage: tclsh scripts/mismatch.tcl ?--benches a,b? ?--samples N? ?--log FILE?"; exit 2 }
    }
}
set full_e 3000

proc margin {row v} {
    set m Inf
    if {[dict exists $row min]} { set m [expr {min($m, $v - [dict get $row min])}] }
    if {[dict exists $row max]} { set m [expr {min($m, [dict get $row max] - $v)}] }
    return $m
}

# figures of one run, as signoff reads them: the last "name = number" of each name; a name
# printed more than once (a measure inside a deck's loop) is kept as "repeated N"
proc run_values {log} {
    set found {}
    set times {}
    set f [open $log]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> n v]} {
            set n [string tolower $n]
            dict set found $n [lindex [split $v ,] 0]
            dict incr times $n
        }
    }
    close $f
    dict for {n k} $times { if {$k > 1} { dict set found $n "repeated $k" } }
    return $found
}

proc fmt {v} { expr {[string is double -strict $v] ? [format %.5g $v] : $v} }
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "-"} }

set rows [lmap r [read_rows {signoff/channel.toml signoff/channel.limits.toml}] {
    if {!([dict exists $r min] || [dict exists $r max])} continue
    set r
}]
set out build/mismatch
set cmd [list signoff sim signoff/channel.toml {*}$benches --corner tt --samples $samples -j $jobs --out $out]
if {$log eq ""} {
    puts [join $cmd]
    flush stdout
    lassign [run_logged $cmd] lines rc
} else {
    set f [open $log]
    set lines [split [read $f] \n]
    close $f
    set i [lsearch -regexp $lines {^signoff sim signoff/channel.toml }]
    if {$i >= 0} { set cmd [lindex $lines $i] }
    set rc [expr {[llength [lsearch -all -regexp $lines {^Not a sign-off}]] ? 0 : 1}]
}
set csv [read_csv $out/spec/values.csv]

set failed 0
set md {}
set frame {}
foreach b $benches {
    lappend md "" "## $b" ""
    set mm [lsearch -all -inline -regexp $lines "^$b tt mismatch: "]
    set nom [lsearch -all -inline -regexp $lines "^$b tt: "]
    if {[llength $mm] != 1} {
        set why [string map {| /} [join [lrange $lines end-1 end] " "]]
        lappend md "**Error**: no mismatch run of $b in signoff's output; its last lines: $why"
        incr failed
        continue
    }
    regexp {^[^:]*: (.*)$} [lindex $mm 0] -> summary
    set more 0
    regexp {^(.*) and (\d+) more$} $summary -> summary more
    # name=least..greatest(sigma s), or name=value where all samples agree
    set printed {}
    foreach item [split $summary ,] {
        if {![regexp {^\s*(\w+)=([^.(]\S*?)(?:\.\.(\S+?))?(?:\(sigma [^)]*\))?$} $item -> n lo hi]} {
            set printed {}
            break
        }
        dict set printed $n [list $lo [expr {$hi eq "" ? $lo : $hi}]]
    }
    if {![dict size $printed]} {
        lappend md "**Error**: [string map {| /} $summary]"
        incr failed
        continue
    }
    set plain {}
    if {[llength $nom] == 1 && [regexp {^[^:]*: (.*)$} [lindex $nom 0] -> s]} {
        foreach item [split $s ,] { if {[regexp {^\s*(\w+)=(\S+)$} $item -> n v]} { dict set plain $n $v } }
    }
    # each sample's figures from its run.log: signoff prints only least, greatest and sigma
    set dirs [lsort -dictionary [glob -nocomplain -type d $out/spec/$b/tt_sample_*]]
    if {[llength $dirs] != $samples} {
        lappend md "**Error**: [llength $dirs] sample folders in $out/spec/$b, not $samples."
        incr failed
        continue
    }
    set per {}
    foreach d $dirs { lappend per [regsub {.*_} $d {}] [run_values $d/run.log] }

    lappend md "| figure | no mismatch | mean | sigma | worst (seed) | limit | row | status |" "|---|---|---|---|---|---|---|---|"
    dict for {n span} $printed {
        set xs [lmap {s v} $per { if {![dict exists $v $n]} continue; dict get $v $n }]
        set ids [dict keys $per]
        set rep [lsearch -inline -glob $xs {repeated *}]
        if {$rep ne ""} {
            lappend md "| $n | | measured [lindex $rep 1] times in each run (a loop inside the deck), so no one value a sample | | | | | |"
            continue
        }
        if {[llength $xs] != $samples || [llength [lmap x $xs { if {[string is double -strict $x]} continue; set x }]]} {
            lappend md "| $n | [fmt [get $plain $n]] | **error**: no value in every sample | | | | | error |"
            incr failed
            continue
        }
        # the samples read here must span what signoff printed
        lassign $span lo hi
        set least [tcl::mathfunc::min {*}$xs]
        set most [tcl::mathfunc::max {*}$xs]
        if {[format %.5g $least] != [format %.5g $lo] || [format %.5g $most] != [format %.5g $hi]} {
            lappend md "| $n | | **error**: samples read $least to $most, signoff printed $lo to $hi | | | | | error |"
            incr failed
            continue
        }
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set ss 0.0
        foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
        set sd [expr {sqrt($ss / ([llength $xs] - 1))}]
        set bound [lmap r $rows { if {[dict get $r figure] ne "$b.$n"} continue; set r }]
        set plainrows [lmap r $bound { if {[dict exists $r samples]} continue; set r }]
        # worst: least margin to a row, else farthest from the mean
        set key [lmap x $xs {
            if {[llength $plainrows]} { tcl::mathfunc::min {*}[lmap r $plainrows {margin $r $x}] } else { expr {-abs($x - $mean)} }
        }]
        set i [lsearch -exact $key [tcl::mathfunc::min {*}$key]]
        set worst "[fmt [lindex $xs $i]] ([lindex $ids $i])"
        set head "| $n | [fmt [get $plain $n]] | [fmt $mean] | [fmt $sd] | $worst"
        if {![llength $bound]} { lappend md "$head | | | |" }
        foreach r $bound {
            if {[dict exists $r samples]} {
                set st [dict get $r statistic]
                set v [expr {$st eq "sigma/mean" ? $sd / abs($mean) : $st eq "sigma" ? $sd : $mean}]
                if {[dict exists $csv [dict get $r name]]} { set v [dict get $csv [dict get $r name]] }
                set ok [expr {[margin $r $v] >= 0 ? "met" : "missed"}]
                set status "$ok: $st [fmt $v]"
            } else {
                set out_n [llength [lmap x $xs { if {[margin $r $x] >= 0} continue; set x }]]
                set status [expr {$out_n ? "missed by $out_n of $samples" : "met by all $samples"}]
            }
            if {[dict exists $r stretch]} { append status " (stretch)" }
            if {[dict exists $r corners]} { append status " (row set at [dict get $r corners])" }
            lappend md "$head | [limit_text $r] | [dict get $r name] | $status |"
        }
        if {$b eq "frame"} { dict set frame $n [list $xs $ids] }
    }
    if {$more} { lappend md "| ... | $more more figures that signoff did not print | | | | | | |" }
}
if {$rc != 0 && $failed == 0 && ![llength [lsearch -all -regexp $lines {^row \S+, missed}]]} {
    lappend md "" "signoff sim exited with $rc, with no error or missed row above: see its output."
    incr failed
}

# output range: the ota bench's differential swing with the gain >= 60 dB, worst of the corners
set range_v {}
set rcmd [list signoff sim signoff/channel.toml ota --samples 0 -j $jobs --out build/mismatch_ota]
if {![catch {exec {*}$rcmd 2>@1} rout]} {
    foreach line [split $rout \n] {
        if {[regexp {^ota (\S+): .*range_60db_v=([-0-9.e+]+)} $line -> c r]} { lappend range_v $r; lappend range_at $c }
    }
}
if {[llength $range_v] == 4} {
    set rmin [tcl::mathfunc::min {*}$range_v]
    set range_c [lindex $range_at [lsearch -exact $range_v $rmin]]
    set range_v $rmin
} else {
    set range_v {}
    incr failed
}

# pedestal plus the full-scale swing against the output range
set para {}
if {$range_v eq ""} {
    lappend para "**Error**: the ota bench gave no output range at the four corners (`[join $rcmd]`)."
} elseif {[dict exists $frame pedestal_mv] && [dict exists $frame gain_uv_e]} {
    lassign [dict get $frame pedestal_mv] ped ids
    lassign [dict get $frame gain_uv_e] gain
    set abs [lmap p $ped {expr {abs($p)}}]
    set ip [lsearch -exact $abs [tcl::mathfunc::max {*}$abs]]
    set ig [lsearch -exact $gain [tcl::mathfunc::max {*}$gain]]
    set p_v [expr {[lindex $abs $ip] / 1e3}]
    set g [lindex $gain $ig]
    set swing [expr {$g * $full_e * 1e-6}]
    set room [expr {$range_v - $p_v - $swing}]
    set same [tcl::mathfunc::max {*}[lmap p $ped x $gain {expr {abs($p) / 1e3 + $x * $full_e * 1e-6}}]]
    lappend para "The largest pedestal is [format %.1f [expr {$p_v * 1e3}]] mV (seed [lindex $ids $ip]) and\
the largest gain [format %.1f $g] uV/e (seed [lindex $ids $ig]), so a $full_e e event ends\
[format %.3f $swing] V from its pedestal and at most [format %.3f [expr {$p_v + $swing}]] V from zero\
(differential). Against +-$range_v V that leaves [format %.3f $room] V\
([format %.0f [expr {$room / $g * 1e6}]] e at that gain)[expr {$room < 0 ? ": the range is exceeded" : ""}].\
Taken seed by seed, the largest |pedestal| + swing is [format %.3f $same] V."
} else {
    lappend para "The frame bench was not run, so nothing is computed here."
}

set commit [string range [exec git rev-parse HEAD] 0 6]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]
set ran [expr {$argv eq "" ? "`make mc`" : "`tclsh scripts/mismatch.tcl $argv`"}]
if {[lsearch -exact $argv --benches] >= 0} { append ran " (a subset)" }
if {$log ne ""} { append ran ", from the saved output of the run below" }
set f [open docs/mismatch.md w]
puts $f "Generated by scripts/mismatch.tcl (make mc); edit the script, not this file."
puts $f ""
puts $f "# Mismatch at the typical corner"
puts $f ""
puts $f "The benches that matching moves, each run under $samples fixed-seed mismatch samples (seeds 1 to $samples) at tt\
(1.8 V, 25 C), with every block drawn and extracted (the whole macro where a bench takes the channel), and once without mismatch. For each figure: the run without\
mismatch, the mean and sigma (n - 1) of the samples, and the worst sample (against a row, the one\
with the least margin; with no row, the one farthest from the mean). A row without samples is held\
to every sample by this script; a row with samples shows signoff's statistic from values.csv. Not a sign-off."
puts $f ""
set sampled [lmap r $rows { if {![dict exists $r samples]} continue; dict get $r name }]
set others [lmap b $benches { if {[llength [lmap r $rows { if {![dict exists $r samples] || ![string match $b.* [dict get $r figure]]} continue; set r }]]} continue; set b }]
puts $f "`signoff sim --samples N` sets N only on the rows that have samples ([join $sampled {, }]).\
A bench named with no such row ([join $others {, }]) runs as a nameless row of N\
samples, and its rows without samples are judged on the run without mismatch alone. signoff prints\
only the least, greatest and sigma of those samples, so each sample's figures are read here from its\
run.log under $out/spec/BENCH/tt_sample_N/ and checked against that span."
puts $f ""
puts $f "Run by $ran on commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d}]:\
`[join $cmd]`."
puts $f [join $md \n]
puts $f ""
puts $f "## Pedestal and swing against the output range"
puts $f ""
puts $f "Output range taken: +-[expr {$range_v eq {} ? {?} : [format %.3f $range_v]}] V differential (OUTP - OUTN), the swing\
over which gf_ota's small-signal gain stays at or above 60 dB, the worst of the four corners\
([expr {$range_v eq {} ? {not run} : $range_c}]; `[join $rcmd]`). OTA #2 drives the ADC in the flip-around's hold, where\
the loop's gain error is about one over that gain (0.1 %). The project states no ADC input range."
puts $f ""
puts $f [join $para \n]
close $f
puts "docs/mismatch.md written: [expr {$failed ? "$failed errors" : "no error"}]"
exit [expr {$failed > 0}]
