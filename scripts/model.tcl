# The model's command bench: block runs at this corner, the parameter file, a transistor frame and the model.
set root [pwd]
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($v)]} { puts stderr "model: $v not set: run it through signoff (make model)"; exit 2 }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
# "gain": the block runs that set the gain, and the model's gain, no noise run and no transistor frame
set gain_only [expr {[lindex $argv 0] eq "gain"}]
# noise run only where the parameters feed the spectrum (make model sets MODEL_NOISE=1): the
# comparison runs the model noiseless, and the noise bench gives the same figure in CI
set with_noise [expr {!$gain_only && [info exists env(MODEL_NOISE)] && $env(MODEL_NOISE) eq "1"}]

proc fail {msg} { puts stderr "model: $msg"; exit 1 }

proc slurp {path} {
    if {[catch {open $path} f]} { fail "cannot read $path" }
    set text [read $f]; close $f
    return $text
}

# cells that signoff's netlist defines: a deck's own copies of them are dropped
set cells {}
foreach line [split [slurp $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { lappend cells [string tolower $name] }
}

# a deck's lines with the project's own includes inlined, the netlist's cells dropped
proc flatten {path} {
    global root cells
    set out {}
    set skip 0
    set lines [split [slurp $root/$path] \n]
    foreach line $lines {
        if {$skip} {
            if {[regexp -nocase {^\s*\.ends} $line]} { set skip 0 }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $cells} {
            set skip 1
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc] && [file exists $root/$inc]} {
            lappend out "* $inc"
            lappend out {*}[flatten $inc]
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        lappend out [string map [list {$ROOT} $root] $line]
    }
    return $out
}

# one block run: header, netlist, the deck's body; returns its "name = value" lines as a dict
proc spice {name deck} {
    global dir env
    set body [lrange [flatten $deck] 1 end]
    set f [open $dir/$name.sp w]
    puts $f "gayfeather-cms model block run: $deck at $env(SIGNOFF_CORNER)"
    puts $f ".include \"$env(SIGNOFF_HEADER)\""
    puts $f ".include \"$env(SIGNOFF_NETLIST)\""
    puts $f [join $body \n]
    puts $f ".end"
    close $f
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} err]
    set log [slurp $dir/$name.log]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|no such command|failed!|Unable to open|Undefined parameter} $line]} {
            fail "$deck: $line (log: $dir/$name.log)"
        }
    }
    if {$rc} { fail "$deck: ngspice stopped: $err (log: $dir/$name.log)" }
    set vals [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> n v] && [string is double -strict $v]} {
            dict set vals $n $v
        }
    }
    return $vals
}

proc need {vals deck names} {
    foreach n $names {
        if {![dict exists $vals $n]} { fail "$deck printed no $n" }
    }
}

# ---- block runs ----
set pix [spice pixel model/pixel.spice]
need $pix model/pixel.spice {v_sens dsn_mv a_sf r_on tau_col_ns}
set fa [spice fa model/fa.spice]
need $fa model/fa.spice {a_fa ped_fa_mv}
set acc [spice acc model/acc.spice]
need $acc model/acc.spice {a_sf r_off k_droop acc_gain ped_acc_mv step_err_pct}
set cap [spice caps model/caps.spice]
need $cap model/caps.spice {cs_ff cf_ff}
if {$with_noise} {
    set nse [spice noise bench/noise.spice]
    need $nse bench/noise.spice {noise_e front_end_e ota1_e ktc_cs_e}
}

# ---- parameters ----
set q 1.602176634e-19
set c0 10.4
set v0 18.0
proc qs {v} { global c0 v0; expr {1.5 * $c0 * pow($v0, 1.0/3) * pow($v, 2.0/3)} }
set vs [dict get $pix v_sens]
set dsn [expr {[dict get $pix dsn_mv] * 1e-3}]
set c_sn [expr {2000 * $q / $dsn * 1e15}]
set c_sens [expr {([qs $vs] - [qs [expr {$vs - $dsn}]]) / $dsn}]
set cs [dict get $cap cs_ff]
set cf [dict get $cap cf_ff]

set params {}
proc param {name value source} {
    global params
    lappend params [list $name $value $source]
}
param corner $corner "signoff corner"
param c_sens_ff $c0 "bench sensor (bench/sensor.spice): 10.4 fF at 18 V"
param v_sens0 $v0 "bench sensor"
param v_sens $vs "pixel block: V(HV) - V(SN) after reset"
param c_pix_ff [format %.4f [expr {$c_sn - $c_sens}]] "pixel block: 2000 e over the SN step ([format %.3f $c_sn] fF), less the sensor's [format %.3f $c_sens] fF"
param a_sf [dict get $pix a_sf] "pixel block: COL step over SN step"
set k [dict get $acc k_droop]
param r_on [format %.6f [expr {(1 - $k) * [dict get $acc r_off]}]] "accumulator block: (1 - k) times X's step over COL's before the first S1 ([dict get $acc r_off])"
param k_droop $k "accumulator block: X's decay over the 16 samples"
param tau_col_ns [dict get $pix tau_col_ns] "pixel block: X to 63 % of its step, S1 on"
param cs_ff $cs "capacitor block: Cs from X's admittance with S1 on and off, 401 kHz"
param cf_ff $cf "capacitor block: Cf from the summing node's admittance, 401 kHz"
param settle_s2 [format %.6f [expr {[dict get $acc acc_gain] / (2 * $cs / $cf)}]] "accumulator block: step gain [dict get $acc acc_gain] over 2 Cs / Cf"
param a_fa [dict get $fa a_fa] "flip-around block: output difference over a 0.2 V ACCP - ACCN step"
param ped_acc_mv [dict get $acc ped_acc_mv] "accumulator block: the dark pass's sum after its 16 transfers"
param ped_fa_mv [dict get $fa ped_fa_mv] "flip-around block: output with ACCP = ACCN"
if {$with_noise} {
    param noise_e [dict get $nse noise_e] "noise bench (estimate): front end [dict get $nse front_end_e], OTA #1 [dict get $nse ota1_e], Cs kT/C [dict get $nse ktc_cs_e] e"
}

set f [open $dir/params.txt w]
puts $f "# generated by scripts/model.tcl, the model bench: the model's parameters from block runs at $corner"
foreach p $params { puts $f [format "%-12s %-14s %s" {*}$p] }
close $f

puts "model parameters at $corner, each from a block run of this corner:"
foreach p $params { puts [format "  %-12s %-14s %s" {*}$p] }
puts "  (cross-checks: a_sf [dict get $acc a_sf] in the accumulator block; S1-on X over COL [dict get $pix r_on] static; worst step against the droop law [dict get $acc step_err_pct] %)"

# ---- the model on a dark frame, then 2000 e at tick 180; noise off ----
source $root/scripts/model_run.tcl
set vvp [model::compile $dir/model 1]
lassign [model::run $vvp $dir/params.txt {{1 180 0 0} {2 180 2000 0}} $dir/model gain +noise=0] cg out
set o1 [dict get $out 1,0]
set o2 [dict get $out 2,0]
set g_m [expr {($o2 - $o1) / 2000.0 * 1e6}]
puts "model: gain [format %.3f $g_m] uV/e, pedestal [format %.3f [expr {$o1 * 1e3}]] mV, small-signal closed form $cg uV/e"
puts "gain_uv_e = [format %.4f $g_m]"
if {$gain_only} exit

# ---- the transistor frame on the same charges ----
set frm [spice frame bench/frame.spice]
need $frm bench/frame.spice {gain_uv_e pedestal_mv hit_in_slot}
if {[dict get $frm hit_in_slot] != 1} { fail "the transistor frame's charge missed its hit slot" }
set g_tr [dict get $frm gain_uv_e]
puts "transistor frame: gain [format %.3f $g_tr] uV/e, pedestal [dict get $frm pedestal_mv] mV"
puts "gain_tr_uv_e = [format %.4f $g_tr]"
puts "gain_err_pct = [format %.4f [expr {abs($g_m - $g_tr) / $g_tr * 100}]]"
