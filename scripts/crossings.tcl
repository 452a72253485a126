# Each block's shortest bench at the supply, temperature and passive crossings; writes docs/crossings.md.
cd [file dirname [file dirname [file normalize [info script]]]]
source scripts/rows.tcl
# cores for signoff; SWEEP_JOBS sets it
set jobs [expr {[info exists ::env(SWEEP_JOBS)] ? $::env(SWEEP_JOBS) : 4}]

# key: configuration, corner, --at, title
set crossings {
    a {signoff/channel.toml ss_cold {vdd=1.98 temp=-40} "ss devices, -40 C, 1.98 V (res and cap high)"}
    b {signoff/channel.toml ff_hot {vdd=1.62 temp=85} "ff devices, 85 C, 1.62 V (res and cap low)"}
    c {signoff/channel.toml ff_hot {vdd=1.98 temp=-40} "ff devices, -40 C, 1.98 V (res and cap low)"}
    d {sweeps/crossings.toml ss_rc_low {} "ss devices, 85 C, 1.62 V, res and cap low"}
    e {sweeps/crossings.toml ff_rc_high {} "ff devices, 85 C, 1.98 V, res and cap high"}
}
# bench: blocks it stands for
set blocks {
    startup "gf_bias"
    pd "whole channel, power-down"
    switch "switches of gf_pixel, gf_fa, gf_cmfb"
    switch_acc "switches of gf_acc"
    acc_steps "gf_core"
    loop_acc "OTA #1, gf_core"
    loop_out "OTA #2, gf_out"
    frame "whole channel: gain, pedestal"
}
set benches [dict keys $blocks]
set keys [dict keys $crossings]
set dry 0
foreach {opt val} $argv {
    switch -- $opt {
        --benches { set benches [split $val ,] }
        --crossings { set keys [split $val ,] }
        --dry-run { set dry $val }
        default { puts stderr "usage: tclsh scripts/crossings.tcl ?--benches a,b? ?--crossings a,b? ?--dry-run 1?"; exit 2 }
    }
}
foreach key $keys { if {![dict exists $crossings $key]} { puts stderr "no crossing '$key'"; exit 2 } }
foreach b $benches { if {![dict exists $blocks $b]} { puts stderr "no bench '$b' in this sweep"; exit 2 } }

proc within {row v} {
    expr {(![dict exists $row min] || $v >= [dict get $row min]) && (![dict exists $row max] || $v <= [dict get $row max])}
}

# signoff's line "BENCH POINT: name=value, ..." or "BENCH POINT: fault"
proc figures {summary} {
    set more 0
    regexp {^(.*) and (\d+) more$} $summary -> summary more
    set fig {}
    foreach item [split $summary ,] {
        if {![regexp {^\s*(\w+)=(\S+)$} $item -> n v]} { return [list error $summary 0] }
        dict set fig $n $v
    }
    return [list ok $fig $more]
}

set rows [lmap r [read_rows {signoff/channel.toml signoff/channel.limits.toml}] {
    # statistic rows and rows with no bound judge no single run
    if {[dict exists $r samples] || !([dict exists $r min] || [dict exists $r max])} continue
    set r
}]
set failed 0
set md {}
foreach key $keys {
    lassign [dict get $crossings $key] cfg corner at title
    set out build/crossings/$key
    set cmd [list signoff sim $cfg {*}$benches --corner $corner]
    foreach a $at { lappend cmd --at $a }
    lappend cmd --samples 0 -j $jobs --out $out
    puts "== ($key) $title\n[join $cmd]"
    flush stdout
    lappend md "" "## ($key) $title" "" "`[join $cmd]`" ""
    if {$dry} continue

    lassign [run_logged $cmd] lines rc
    set csv [read_csv $out/spec/values.csv]
    set errors 0

    lappend md "| bench | figure | value | limit | row | status |" "|---|---|---|---|---|---|"
    foreach b $benches {
        set group [lsearch -all -inline -regexp $lines "^$b \[^:\]*: "]
        if {[llength $group] != 1} {
            # signoff stopped before any run: its last lines say why
            set why [string map {| /} [join [lrange $lines end-1 end] " "]]
            lappend md "| $b | - | **error**: $why | | | error |"
            incr errors
            continue
        }
        regexp {^[^:]*: (.*)$} [lindex $group 0] -> summary
        lassign [figures $summary] kind fig more
        if {$kind eq "error"} {
            lappend md "| $b | - | **error**: [string map {| /} $fig] | | | error |"
            incr errors
            continue
        }
        # rows' figures at full precision
        foreach r $rows {
            if {[dict exists $csv [dict get $r name]] && [regexp "^$b\\.(\\w+)$" [dict get $r figure] -> n]} {
                dict set fig $n [dict get $csv [dict get $r name]]
            }
        }
        dict for {n v} $fig {
            if {![string is double -strict $v]} {
                lappend md "| $b | $n | **error**: $v (no value) | | | error |"
                incr errors
                continue
            }
            set bound [lmap r $rows { if {[dict get $r figure] ne "$b.$n"} continue; set r }]
            if {![llength $bound]} {
                lappend md "| $b | $n | [format %.5g $v] | | | |"
                continue
            }
            foreach r $bound {
                set st [expr {[within $r $v] ? "met" : "missed"}]
                if {[dict exists $r stretch]} { append st " (stretch)" }
                if {[dict exists $r corners]} { append st " (row set at [dict get $r corners] only)" }
                lappend md "| $b | $n | [format %.5g $v] | [limit_text $r] | [dict get $r name] | $st |"
            }
        }
        if {$more} { lappend md "| $b | ... | $more more figures that signoff did not print: see $out/spec/$b/ | | | |" }
    }
    # a non-zero exit with no error above and no missed row of signoff's is a failure of its own
    if {$rc != 0 && $errors == 0 && ![llength [lsearch -all -regexp $lines {^row \S+, missed}]]} {
        lappend md "" "signoff sim exited with $rc, with no error or missed row above: see its output."
        incr errors
    }
    incr failed $errors
}

if {$dry} { exit 0 }
set commit [string range [exec git rev-parse HEAD] 0 6]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]
set ran [expr {$argv eq "" ? "`make crossings`" : "`tclsh scripts/crossings.tcl $argv` (a subset)"}]
set f [open docs/crossings.md w]
puts $f "Generated by scripts/crossings.tcl (make crossings); edit the script, not this file."
puts $f ""
puts $f "# Crossings of supply, temperature and passives"
puts $f ""
puts $f "Each block's shortest bench, run once at the crossings of supply (1.62 to 1.98 V),\
temperature (-40 to 85 C) and passive corners that the specification's ranges allow and the four\
locked corners leave out. Cells as in signoff/channel.toml (every block drawn and extracted, the whole\
macro where a bench takes the channel); no mismatch (`--samples 0`). A limit is that of a\
row of signoff/channel.toml or signoff/channel.limits.toml that bounds the figure; met or missed is\
this script's reading of signoff's figures, not a sign-off. Crossings (d) and (e) run\
sweeps/crossings.toml, which adds their two corners to the locked limits."
puts $f ""
puts $f "Run by $ran on commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d}]."
puts $f ""
puts $f "| bench | blocks |"
puts $f "|---|---|"
foreach b $benches { puts $f "| $b | [dict get $blocks $b] |" }
puts $f [join $md \n]
close $f
puts "docs/crossings.md written: [expr {$failed ? "$failed errors" : "no error"}]"
exit [expr {$failed > 0}]
