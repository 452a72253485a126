# spectrum.tcl: Mn K-alpha and K-beta events through the channel model, one event a frame.
set usage "tclsh scripts/spectrum.tcl ?-events N? ?-seed N? ?-random_tick? ?-png FILE|none? ?-dir DIR? ?PARAMS?"
source [file join [file dirname [info script]] model_run.tcl]

# ---- options ----
set n_ev 5000
set seed 1
set random_tick 0
set png ""
set params build/model/tt/params.txt
set dir build/spectrum
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  switch -- $a {
    -events      { set n_ev [lindex $argv [incr i]] }
    -seed        { set seed [lindex $argv [incr i]] }
    -random_tick { set random_tick 1 }
    -png         { set png [lindex $argv [incr i]] }
    -dir         { set dir [lindex $argv [incr i]] }
    default {
      if {[string index $a 0] eq "-"} { model::fail "unknown option $a\nusage: $usage" }
      set params $a
    }
  }
}
if {![string is integer -strict $n_ev] || $n_ev < 100} { model::fail "-events: at least 100" }
if {![string is integer -strict $seed]} { model::fail "-seed: an integer" }

# ---- lines and sensor ----
set e_ka   5898.75    ;# Mn K-alpha1, eV; K-alpha2, 11 eV below, not drawn apart
set e_kb   6490.45    ;# Mn K-beta1,3, eV
set p_kb   0.125      ;# K-beta share
set w_eh   3.65       ;# eV a pair, silicon
set fano   0.115
set n_ch   8          ;# channels on one sequencer, an event each a frame: 8 times fewer frames
set bin_ev 10.0
set fw     2.3548200450309493   ;# FWHM over sigma
set cut3   0.9865783925581086   ;# sd of a Gaussian cut at +-3 sigma, over sigma

set par [model::params $params]
set corner [dict get $par corner]
set noise_e [dict get $par noise_e]
set mode [expr {$random_tick ? "random" : "hit"}]
set work [file join $dir work]
if {$png eq ""} {
  set png docs/spectrum.png
  if {$random_tick} { set png [file join $dir spectrum_${corner}_random.png] }
}
if {$png ne "none"} { model::need gnuplot }
set vvp [model::compile $work $n_ch]

# ---- calibration: noise off, dark and K-alpha at tick 180 ----
set n_ka0 [expr {$e_ka / $w_eh}]
lassign [model::run $vvp $params [list [list 2 180 $n_ka0 0]] $work cal +noise=0] cg cal
if {![dict exists $cal 1,0] || ![dict exists $cal 2,0]} { model::fail "calibration run: frames missing" }
set v_ped [dict get $cal 1,0]
set v_ka  [dict get $cal 2,0]
if {$v_ka - $v_ped <= 0} { model::fail "calibration: K-alpha output not above the pedestal" }
set ev_per_v [expr {$e_ka / ($v_ka - $v_ped)}]
set gain [expr {1e6 * ($v_ka - $v_ped) / $n_ka0}]

# ---- events: Fano-distributed pair counts ----
expr {srand($seed)}
set events {}
set n_ka_drawn 0
for {set i 0} {$i < $n_ev} {incr i} {
  set kb [expr {rand() < $p_kb}]
  set e [expr {$kb ? $e_kb : $e_ka}]
  set mean [expr {$e / $w_eh}]
  set n [expr {round($mean + sqrt($fano * $mean) * [model::gauss])}]
  set tk [expr {$random_tick ? rand() * $model::frame_ticks : 180}]
  lappend events [list [expr {$i / $n_ch + 1}] $tk $n [expr {$i % $n_ch}]]
  if {!$kb} { incr n_ka_drawn }
}

# ---- model run, readout noise by the model ----
set extra [list +seed=$seed]
if {$random_tick} { lappend extra +t_in_tick_ns=0 }
set t0 [clock milliseconds]
lassign [model::run $vvp $params $events $work spec_$mode {*}$extra] cg_run out
set t_run [expr {([clock milliseconds] - $t0) / 1000.0}]

set energies {}
foreach e $events {
  lassign $e fr tk n ch
  if {![dict exists $out $fr,$ch]} { model::fail "frame $fr channel $ch: no output" }
  lappend energies [expr {([dict get $out $fr,$ch] - $v_ped) * $ev_per_v}]
}

# ---- peak: mean and sigma in a +-3 sigma window, iterated ----
proc peak {energies lo hi cut3} {
  for {set it 0} {$it < 100} {incr it} {
    set n 0
    set s 0.0
    set ss 0.0
    foreach e $energies {
      if {$e >= $lo && $e <= $hi} {
        incr n
        set s [expr {$s + $e}]
        set ss [expr {$ss + $e * $e}]
      }
    }
    if {$n < 20} { model::fail "peak in $lo..$hi eV: $n events" }
    set m [expr {$s / $n}]
    set sd [expr {sqrt(max(0.0, $ss / $n - $m * $m) * $n / ($n - 1)) / $cut3}]
    set nlo [expr {$m - 3 * $sd}]
    set nhi [expr {$m + 3 * $sd}]
    if {abs($nlo - $lo) < 0.01 && abs($nhi - $hi) < 0.01} { return [list $m $sd $n $lo $hi] }
    set lo $nlo
    set hi $nhi
  }
  model::fail "peak window did not settle from $lo..$hi eV"
}

set mid [expr {0.5 * ($e_ka + $e_kb)}]
lassign [peak $energies [expr {2 * $e_ka - $mid}] $mid $cut3] m_ka sd_ka c_ka lo_ka hi_ka
lassign [peak $energies $mid [expr {2 * $e_kb - $mid}] $cut3] m_kb sd_kb c_kb lo_kb hi_kb

# ---- FWHM and its parts ----
set fwhm      [expr {$fw * $sd_ka}]
set fwhm_err  [expr {$fwhm / sqrt(2.0 * ($c_ka - 1))}]
set fwhm_fano [expr {$fw * sqrt($fano * $e_ka * $w_eh)}]
set fwhm_rd   [expr {$fw * $noise_e * $w_eh * $cg_run / $gain}]
set fwhm_rss  [expr {hypot($fwhm_fano, $fwhm_rd)}]

# ---- histogram ----
file mkdir $dir
set hist [file join $dir spectrum_${corner}_$mode.hist]
set emin [tcl::mathfunc::min {*}$energies]
set emax [tcl::mathfunc::max {*}$energies]
set b0 [expr {int(floor($emin / $bin_ev))}]
set b1 [expr {int(floor($emax / $bin_ev))}]
set counts [lrepeat [expr {$b1 - $b0 + 1}] 0]
foreach e $energies {
  set b [expr {int(floor($e / $bin_ev)) - $b0}]
  lset counts $b [expr {[lindex $counts $b] + 1}]
}
set f [open $hist w]
puts $f "# scripts/spectrum.tcl: corner $corner, $n_ev events, seed $seed, ticks $mode; bin centre (eV), count"
for {set b $b0} {$b <= $b1} {incr b} {
  puts $f [format "%.1f %d" [expr {($b + 0.5) * $bin_ev}] [lindex $counts [expr {$b - $b0}]]]
}
close $f

# ---- plot ----
if {$png ne "none"} {
  if {$random_tick} {
    set xmin [expr {$bin_ev * $b0 - 200}]
    set xmax [expr {$bin_ev * ($b1 + 1) + 200}]
  } else {
    set xmin [expr {$e_ka - 800}]
    set xmax [expr {$e_kb + 600}]
  }
  set ttl [format "Mn K lines through the channel model, corner %s: %d events, FWHM %.0f eV at 5.9 keV" \
             $corner $n_ev $fwhm]
  if {$random_tick} { append ttl ", arrival at random ticks" }
  set gp [file join [file dirname [info script]] spectrum.gp]
  set vars "hist='$hist'; png='$png'; ttl='$ttl'; xmin=$xmin; xmax=$xmax; eka=$m_ka; ekb=$m_kb"
  append vars "; lines=[expr {!$random_tick}]; note='scripts/spectrum.tcl, seed $seed, $params'"
  if {[catch {exec gnuplot -e $vars $gp 2>@1} msg]} { model::fail "gnuplot: $msg" }
  if {![file exists $png] || [file size $png] == 0} { model::fail "gnuplot wrote no $png" }
}

# ---- figures ----
puts "corner $corner, parameters $params, arrival [expr {$random_tick ? "uniform over the $model::frame_ticks ticks" : "at tick 180"}]"
puts "calibration: noise-free dark frame and K-alpha frame ([format %.2f $n_ka0] e) at tick 180"
puts [format "K-alpha window: mean +- 3 sigma of the events inside it, iterated from %.0f..%.0f eV" \
        [expr {2 * $e_ka - $mid}] $mid]
puts [format "events = %d" $n_ev]
puts [format "ka_events_drawn = %d" $n_ka_drawn]
puts [format "gain_ka_uv_e = %.4f" $gain]
puts [format "cg_uv_e = %.4f" $cg_run]
puts [format "pedestal_mv = %.4f" [expr {1e3 * $v_ped}]]
puts [format "peak_ka_ev = %.1f" $m_ka]
puts [format "peak_kb_ev = %.1f" $m_kb]
puts [format "fwhm_ev = %.1f" $fwhm]
puts [format "fwhm_stat_err_ev = %.1f" $fwhm_err]
puts [format "fwhm_fano_ev = %.1f" $fwhm_fano]
puts [format "fwhm_noise_ev = %.1f" $fwhm_rd]
puts [format "fwhm_rss_ev = %.1f" $fwhm_rss]
puts [format "ka_window_lo_ev = %.1f" $lo_ka]
puts [format "ka_window_hi_ev = %.1f" $hi_ka]
puts [format "ka_count = %d" $c_ka]
puts [format "kb_count = %d" $c_kb]
puts [format "run_s = %.2f" $t_run]
puts [format "time_per_1000_events_s = %.3f" [expr {1000.0 * $t_run / $n_ev}]]
puts "histogram: $hist"
if {$png ne "none"} { puts "plot: $png" }
