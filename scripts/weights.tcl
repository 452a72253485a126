# weights.tcl: an event's weight by its arrival tick, over the weight at tick 180, from the model.
set usage "tclsh scripts/weights.tcl ?-electrons N? ?-t_in_tick_ns T? ?-png FILE|none? ?-dir DIR? ?PARAMS?"
source [file join [file dirname [info script]] model_run.tcl]

# ---- options ----
set q_e 2000
set t_in 10.0     ;# centroid of the benches' 20 ns charge ramp
set png docs/weights.png
set params build/model/tt/params.txt
set dir build/weights
for {set i 0} {$i < [llength $argv]} {incr i} {
  set a [lindex $argv $i]
  switch -- $a {
    -electrons    { set q_e [lindex $argv [incr i]] }
    -t_in_tick_ns { set t_in [lindex $argv [incr i]] }
    -png          { set png [lindex $argv [incr i]] }
    -dir          { set dir [lindex $argv [incr i]] }
    default {
      if {[string index $a 0] eq "-"} { model::fail "unknown option $a\nusage: $usage" }
      set params $a
    }
  }
}
if {![string is double -strict $q_e] || $q_e <= 0} { model::fail "-electrons: a positive number" }
if {![string is double -strict $t_in] || $t_in < 0 || $t_in >= $model::tick_ns} {
  model::fail "-t_in_tick_ns: 0 to $model::tick_ns"
}

# ---- slots of a frame (gf_seq) ----
set slots {{reset 0 31} {clamp 32 47} {release 48 49}}
for {set k 1} {$k <= 8} {incr k} {
  lappend slots [list "before $k" [expr {50 + 16 * ($k - 1)}] [expr {65 + 16 * ($k - 1)}]]
}
lappend slots {hit 178 193}
for {set k 1} {$k <= 8} {incr k} {
  lappend slots [list "after $k" [expr {194 + 16 * ($k - 1)}] [expr {209 + 16 * ($k - 1)}]]
}
lappend slots {output 322 337} {idle 338 338}

set par [model::params $params]
set corner [dict get $par corner]
set n_ch 8     ;# channels on one sequencer, an event each a frame
set work [file join $dir work]
if {$png ne "none"} { model::need gnuplot }
set vvp [model::compile $work $n_ch]

# ---- one event a frame per channel, frame 1 dark; noise off ----
set nt $model::frame_ticks
set events {}
for {set t 0} {$t < $nt} {incr t} {
  lappend events [list [expr {$t / $n_ch + 2}] $t $q_e [expr {$t % $n_ch}]]
}
set t0 [clock milliseconds]
lassign [model::run $vvp $params $events $work weights +noise=0 +t_in_tick_ns=$t_in] cg out
set t_run [expr {([clock milliseconds] - $t0) / 1000.0}]

for {set c 0} {$c < $n_ch} {incr c} {
  if {![dict exists $out 1,$c]} { model::fail "dark frame, channel $c: no output" }
}
set v_dark [dict get $out 1,0]
set v_ref [dict get $out [expr {180 / $n_ch + 2}],[expr {180 % $n_ch}]]
if {$v_ref - $v_dark <= 0} { model::fail "the output at tick 180 is not above the dark frame" }
set w {}
foreach e $events {
  lassign $e fr t q c
  if {![dict exists $out $fr,$c]} { model::fail "tick $t (frame $fr channel $c): no output" }
  set x [expr {([dict get $out $fr,$c] - [dict get $out 1,$c]) / ($v_ref - $v_dark)}]
  lappend w [expr {abs($x) < 1e-9 ? 0.0 : $x}]
}

# ---- full weight: within 1 % of tick 180's, around it ----
set fa 180
while {$fa > 0 && abs([lindex $w [expr {$fa - 1}]] - 1.0) < 0.01} { incr fa -1 }
set fb 180
while {$fb < $nt - 1 && abs([lindex $w [expr {$fb + 1}]] - 1.0) < 0.01} { incr fb }

# ---- full list ----
file mkdir $dir
set lst [file join $dir weights_$corner.txt]
set f [open $lst w]
puts $f "# scripts/weights.tcl: corner $corner, $q_e e, $t_in ns into the tick, noise off; tick, slot, weight"
foreach s $slots {
  lassign $s name a b
  for {set t $a} {$t <= $b} {incr t} {
    puts $f [format "%d %s %.6f" $t [string map {" " _} $name] [lindex $w $t]]
  }
}
close $f

# ---- plot ----
if {$png ne "none"} {
  set gp [file join [file dirname [info script]] weights.gp]
  set ttl [format "Event weight by arrival tick, channel model, corner %s (%g e, %g ns into the tick)" \
             $corner $q_e $t_in]
  if {[catch {exec gnuplot -e "lst='$lst'; png='$png'; ttl='$ttl'; note='scripts/weights.tcl, $params'" $gp 2>@1} msg]} {
    model::fail "gnuplot: $msg"
  }
  if {![file exists $png] || [file size $png] == 0} { model::fail "gnuplot wrote no $png" }
}

# ---- table by slot ----
puts "corner $corner, parameters $params: $q_e e arriving $t_in ns into its tick, noise off"
puts "weight = (output - dark output) / (output at tick 180 - dark output)"
puts [format "%-10s %-9s %9s %9s" slot ticks min max]
set w_out 0.0
foreach s $slots {
  lassign $s name a b
  set ws [lrange $w $a $b]
  set lo [tcl::mathfunc::min {*}$ws]
  set hi [tcl::mathfunc::max {*}$ws]
  puts [format "%-10s %3d..%-4d %9.4f %9.4f" $name $a $b $lo $hi]
  if {$name ne "hit"} { set w_out [expr {max($w_out, abs($lo), abs($hi))}] }
}
set wh [lrange $w 178 193]
puts [format "w_hit_min = %.4f" [tcl::mathfunc::min {*}$wh]]
puts [format "w_hit_max = %.4f" [tcl::mathfunc::max {*}$wh]]
puts "full weight (within 1 % of tick 180's): ticks $fa..$fb"
puts [format "full_weight_ticks = %d" [expr {$fb - $fa + 1}]]
puts [format "w_outside_hit_max_abs = %.4f" $w_out]
puts [format "w_min = %.4f" [tcl::mathfunc::min {*}$w]]
puts [format "run_s = %.2f" $t_run]
puts "list: $lst"
if {$png ne "none"} { puts "plot: $png" }
