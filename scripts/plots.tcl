# The datasheet's curves from a sign-off run: tclsh scripts/plots.tcl RUN_LABEL [SIGNOFF_OUT]
set label [lindex $argv 0]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff"}]
if {$label eq ""} { puts stderr "usage: tclsh scripts/plots.tcl RUN_LABEL \[SIGNOFF_OUT\]"; exit 2 }
set corners {tt ss_cold ss_hot ff_hot}
set spec $out/channel/spec
set data build/plots
file mkdir $data

proc fail {msg} { puts stderr "plots: $msg"; exit 1 }
proc slurp {path} {
    if {[catch {open $path} f]} { fail "cannot read $path" }
    set t [read $f]; close $f; return $t
}
proc figure {log name} {
    foreach line [split [slurp $log] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> x]} { set v $x }
    }
    if {![info exists v]} { fail "$log printed no $name" }
    return $v
}
proc gnuplot {gp args} {
    set cmd [list gnuplot]
    foreach {k v} $args { lappend cmd -e "$k = \"$v\"" }
    lappend cmd $gp
    if {[catch {exec {*}$cmd 2>@1} msg]} { fail "gnuplot $gp: $msg" }
}
if {[auto_execok gnuplot] eq ""} { fail "gnuplot not found (Debian: gnuplot-nox)" }

# transfer curve: the channel bench's six frames, and the residual from its fit over 100..3000 e
foreach c $corners {
    set pts {}
    foreach line [split [slurp $spec/channel/$c/run.log] \n] {
        if {[regexp {^\s*frame_(\d+) e: vd_mv = (\S+)} $line -> e v]} { lappend pts $e $v }
    }
    if {[llength $pts] != 12} { fail "channel at $c: [expr {[llength $pts] / 2}] frames read, 6 expected" }
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {e v} $pts {
        if {$e == 0} continue
        incr n; set sx [expr {$sx + $e}]; set sy [expr {$sy + $v}]
        set sxx [expr {$sxx + $e * $e}]; set sxy [expr {$sxy + $e * $v}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set icpt [expr {($sy - $slope * $sx) / $n}]
    set f [open $data/transfer_$c.dat w]
    foreach {e v} $pts {
        set inl [expr {$e == 0 ? "NaN" : ($v - $icpt - $slope * $e) / ($slope * 3000) * 100}]
        puts $f "$e $v $inl"
    }
    close $f
}
gnuplot scripts/transfer.gp data $data png docs/transfer.png note $label

# noise lines at each corner
set lines {front_end_e ota1_e ktc_cs_e ota1_fa_e clamp_residue_e ktc_arst_e ktc_fa_e ota2_e noise_e}
set names {"front end" "OTA #1" "Cs kT/C" "OTA #1 at FA" "clamp residue" "ARST kT/Cf" "FA kT/Ch" "OTA #2" "total"}
set f [open $data/noise.dat w]
puts $f "line $corners"
foreach l $lines n $names {
    set r "\"$n\""
    foreach c $corners { append r " [figure $spec/noise/$c/run.log $l]" }
    puts $f $r
}
close $f
gnuplot scripts/noise.gp data $data/noise.dat png docs/noise.png note $label

# wake-up: the bias probe currents after PD release (startup bench, case b, PD falls at 5 us)
foreach c $corners {
    set src $spec/startup/$c/startup.dat
    set f [open $data/wakeup_$c.dat w]
    foreach line [split [string trim [slurp $src]] \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[llength $w] != 12} { fail "$src: unparsed line" }
        set t [expr {([lindex $w 0] - 5e-6) * 1e6}]
        if {$t < -0.5} continue
        puts $f "$t [lindex $w 7] [lindex $w 9] [lindex $w 11]"
    }
    close $f
}
gnuplot scripts/wakeup.gp data $data png docs/wakeup.png note $label
puts "plots: docs/transfer.png docs/noise.png docs/wakeup.png from $out ($label)"
