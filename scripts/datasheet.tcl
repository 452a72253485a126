# Datasheet tables from a sign-off run: tclsh scripts/datasheet.tcl RUN_LABEL [SIGNOFF_OUT]
set label [lindex $argv 0]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/signoff"}]
if {$label eq ""} { puts stderr "usage: tclsh scripts/datasheet.tcl RUN_LABEL \[SIGNOFF_OUT\]"; exit 2 }
set corners {tt ss_cold ss_hot ff_hot}
package require csv

proc fail {msg} { puts stderr "datasheet: $msg"; exit 1 }
proc slurp {path} {
    if {[catch {open $path} f]} { fail "cannot read $path" }
    set t [read $f]; close $f; return $t
}

# [[spec]] rows of the configurations: name -> {min max unit}
set spec [dict create]
foreach toml {signoff/channel.limits.toml signoff/channel.toml signoff/gf_core.toml signoff/gf_pixel.toml signoff/gf_pixel_pair.toml
              signoff/gf_fa.toml signoff/gf_bias.toml signoff/gf_vcm.toml signoff/gf_out.toml signoff/gf_channel.toml} {
    set name ""
    foreach line [split [slurp $toml] \n] {
        if {[string match {\[\[*} $line]} { set name ""; set inspec [string match {\[\[spec\]\]*} $line]; continue }
        if {![info exists inspec] || !$inspec} continue
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            dict set spec $name [list min "" max "" unit "" own [expr {$toml ne "signoff/channel.limits.toml"}]]
        }
        if {$name ne "" && [regexp {^(min|max|unit)\s*=\s*"?([^"]*)"?\s*$} $line -> k v]} { dict set spec $name $k $v }
    }
}

# values.csv: row,where,value,unit,netlist
set vals [dict create]
foreach cfg {channel gf_core gf_pixel gf_pixel_pair gf_fa gf_bias gf_vcm gf_out gf_channel} {
    set csv $out/$cfg/spec/values.csv
    foreach line [lrange [split [string trim [slurp $csv]] \n] 1 end] {
        lassign [csv::split $line] row where value
        if {$value ne ""} { dict set vals $row $where $value }
    }
}

proc num {v} {
    if {![string is double -strict $v]} { return $v }
    set a [expr {abs($v)}]
    if {$a >= 100} { return [format %.1f $v] }
    if {$a >= 10} { return [format %.2f $v] }
    if {$a >= 0.1} { return [format %.3f $v] }
    return [format %.2g $v]
}

proc limit {row} {
    global spec
    if {![dict exists $spec $row]} { fail "no \[\[spec\]\] row $row" }
    set lo [dict get $spec $row min]; set hi [dict get $spec $row max]
    set own [expr {[dict get $spec $row own] ? " (own)" : ""}]
    if {$lo ne "" && $hi ne ""} { return "$lo to $hi$own" }
    if {$lo ne ""} { return ">= $lo$own" }
    return "<= $hi$own"
}

# parameter, row, netlist
set table {
    {"conversion gain, differential" gain "macro extracted"}
    {"gain mismatch, sigma/mean (10 samples, tt)" gain_sigma "macro extracted"}
    {"INL, 100 to 3000 e, of 3000 e" inl "macro extracted"}
    {"input-referred noise, estimate" noise "macro extracted"}
    {"active power" power "macro extracted"}
    {"power-down current" pd_current "macro extracted"}
    {"wake-up: frame 5 us after PD release, gain error" wakeup "macro extracted"}
    {"bias start-up, to 1 % of settled current" startup "bias extracted"}
    {"OTA #1 phase margin, DM, accumulate phase" pm_acc "core extracted"}
    {"OTA #1 phase margin, CM" pm_acc_cm "core extracted"}
    {"OTA #1 phase margin, reset" pm_acc_rst "core extracted"}
    {"OTA #2 phase margin, DM" pm_out "gf_out, core extracted"}
    {"OTA #2 phase margin, CM" pm_out_cm "gf_out, core extracted"}
    {"OTA DC gain over +-0.3 V differential" ota_gain "OTA extracted"}
    {"gf_core supply current" ota_current "core extracted"}
    {"switch Ron, clamp" switch_ron_clamp "pixel extracted"}
    {"switch Ron, Ch path and CMFB" switch_ron "extracted"}
    {"switch Ron, Cs path" switch_ron_acc "extracted"}
    {"leakage drift over a frame, X and Ch" switch_drift "extracted"}
    {"leakage drift over a frame, summing nodes" switch_drift_sum "extracted"}
    {"frame after 10 us idle, 2 nA from CMFB #2, gain error" idle_gain "macro extracted"}
    {"frame after a mid-frame PD, gain error" pd_midframe "macro extracted"}
    {"reference current while supplies come up" ref_current "macro extracted"}
    {"outputs from PD release to the first FTRK, abs(OUTP - OUTN)" wake_out "macro extracted"}
    {"SN's whole capacitance, pixel alone" pixel_sn_cap "pixel extracted"}
    {"coupling from a 3000 e neighbour, at X" pair_coupling "pair extracted"}
    {"coupling from the neighbouring macro, 3000 e" macro_coupling "two macros extracted"}
    {"conversion gain, the macro's own configuration" macro_gain "macro extracted"}
    {"flip-around Ch-path Ron, gf_fa alone" fa_switch_alone "gf_fa extracted"}
    {"bias start-up, gf_bias alone" bias_startup_alone "gf_bias extracted"}
    {"VCM path on-resistance, gf_vcm alone" vcm_ron "gf_vcm extracted"}
    {"OTA #2 phase margin, gf_out's own configuration" out_pm "gf_out extracted"}
    {"accumulator steps against the droop law" acc_steps "core extracted"}
    {"model gain" model_gain "model"}
    {"model against transistors, gain" model "model"}
    {"sequencer bench around the model, failures" seq_bench "logic, Icarus"}
    {"reset test, outputs unknown after reset" seq_reset "logic, Icarus"}
    {"reset test, registers unknown after reset" seq_reset_state "logic, Icarus"}
    {"sequencer routed (OpenROAD, sky130hd), violations" seq_route "flow"}
    {"sequencer setup slack, slow and fast, 5 % derate" seq_setup "flow"}
    {"sequencer hold slack, slow and fast, 5 % derate" seq_hold "flow"}
}

set rows {}
lappend rows "| parameter | min | typ (tt) | max | limit | unit | netlist | status |"
lappend rows "|---|---|---|---|---|---|---|---|"
foreach t $table {
    lassign $t what row net
    if {![dict exists $vals $row]} { fail "$row has no value in $out" }
    set v [dict get $vals $row]
    set nums {}
    dict for {w x} $v { if {[string is double -strict $x]} { lappend nums $x } }
    if {![llength $nums]} { fail "$row has no number in $out" }
    set lo [tcl::mathfunc::min {*}$nums]; set hi [tcl::mathfunc::max {*}$nums]
    set typ [expr {[dict exists $v tt] ? [num [dict get $v tt]] : "-"}]
    if {[dict size $v] == 1} { set lo ""; set hi "" } else { set lo [num $lo]; set hi [num $hi] }
    if {$typ eq "-" && [dict size $v] == 1} { set typ [num [lindex [dict values $v] 0]] }
    set ok 1
    foreach x $nums {
        set l [dict get $spec $row min]; set h [dict get $spec $row max]
        if {($l ne "" && $x < $l) || ($h ne "" && $x > $h)} { set ok 0 }
    }
    set status [expr {$ok ? "met" : "missed (pending)"}]
    lappend rows "| $what | $lo | $typ | $hi | [limit $row] | [dict get $spec $row unit] | $net | $status |"
}

# bench figures that are no row: pedestal, hold ripple, the noise lines
proc figure {bench corner name} {
    global out
    foreach f [list $out/channel/spec/$bench/$corner/run.log $out/channel/spec/$bench/$corner/command.log] {
        if {[file exists $f]} {
            foreach line [split [slurp $f] \n] {
                if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> x]} { set val $x }
            }
            if {[info exists val]} { return $val }
        }
    }
    fail "$bench at $corner printed no $name"
}
set lines {
    {front_end_e "front end (follower, sink, clamp, switches)"}
    {ota1_e "OTA #1 in the transfers"}
    {ktc_cs_e "Cs kT/C, 16 samples"}
    {ota1_fa_e "OTA #1 at the flip-around's sampling"}
    {clamp_residue_e "clamp and reset residue"}
    {ktc_prst_e "plate reset kT/Cs"}
    {ktc_arst_e "ARST kT/Cf"}
    {ktc_fa_e "flip-around kT/Ch"}
    {ota2_e "OTA #2"}
    {noise_e "total (rss)"}
}
set nrows {}
lappend nrows "| line, e rms at SN | [join $corners { | }] |"
lappend nrows "|---|---|---|---|---|"
foreach l $lines {
    lassign $l n what
    set r "| $what |"
    foreach c $corners { append r " [num [figure noise $c $n]] |" }
    lappend nrows $r
}
set prow "| dark-frame pedestal, mV |"
set hrow "| output ripple over VALID, uV p-p |"
foreach c $corners {
    append prow " [num [figure frame $c pedestal_mv]] |"
    append hrow " [num [figure channel $c hold_ripple_uv]] |"
}

# the model's parameters at each corner, from the model bench's block runs
set mrows {}
lappend mrows "| parameter | [join $corners { | }] | from |"
lappend mrows "|---|---|---|---|---|---|"
set params [dict create]
foreach c $corners {
    foreach line [split [slurp $out/channel/spec/model/$c/params.txt] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
        set w [regexp -inline -all {\S+} $line]
        dict set params [lindex $w 0] $c [lindex $w 1]
    }
}
set from {
    c_sens_ff "bench sensor, 10.4 fF at 18 V"  v_sens0 "bench sensor"
    v_sens "pixel block: V(HV) - V(SN) after reset"
    c_pix_ff "pixel block: 2000 e over the SN step, less the sensor's C(V)"
    a_sf "pixel block: COL step over SN step"
    r_on "accumulator block: (1 - k) times X's step over COL's"
    k_droop "accumulator block: X's decay over 16 samples"
    tau_col_ns "pixel block: X to 63 % of its step, S1 on"
    cs_ff "capacitor block: Cs at 401 kHz" cf_ff "capacitor block: Cf at 401 kHz"
    settle_s2 "accumulator block: step gain over 2 Cs / Cf"
    a_fa "flip-around block: output over a 0.2 V input step"
    ped_acc_mv "accumulator block: dark sum after 16 transfers"
    ped_fa_mv "flip-around block: output at zero input"
    noise_e "noise bench, estimate"
}
dict for {n v} $params {
    if {$n eq "corner"} continue
    set r "| $n |"
    foreach c $corners {
        if {![dict exists $v $c]} { fail "model parameter $n missing at $c" }
        append r " [num [dict get $v $c]] |"
    }
    if {![dict exists $from $n]} { fail "model parameter $n has no source here" }
    lappend mrows "$r [dict get $from $n] |"
}

set text "<!-- generated by scripts/datasheet.tcl from $label: do not edit by hand -->\n"
append text "Electrical characteristics over the four corners, from $label. A limit marked (own) is the project's, not the specification's.\n\n"
append text [join $rows \n]\n\n
append text "Noise lines (estimate: .noise on each phase with the CMS weights, plus kT/C), from the same run:\n\n"
append text [join $nrows \n]\n\n
append text "| figure | [join $corners { | }] |\n|---|---|---|---|---|\n$prow\n$hrow\n\n"
append text "The real-number model's parameters, from the model bench's block runs at each corner of the same run:\n\n"
append text [join $mrows \n]\n

# into docs/datasheet.md, between its markers
set doc docs/datasheet.md
set old [slurp $doc]
set b [string first "<!-- begin table -->" $old]
set e [string first "<!-- end table -->" $old]
if {$b < 0 || $e < $b} { fail "$doc has no table markers" }
set f [open $doc w]
puts -nonewline $f "[string range $old 0 [expr {$b + 19}]]\n$text[string range $old $e end]"
close $f
puts "datasheet: tables in $doc from $out ($label)"
