# model_run.tcl: build and run model/tb_model.sv; sourced by spectrum.tcl and weights.tcl.
namespace eval model {
  variable tick_ns 62.5
  variable frame_ticks 339
}

proc model::fail {msg} {
  puts stderr "error: $msg"
  exit 1
}

proc model::need {tool} {
  if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
}

# parameter file: same reading as the model's (name value, '#' comments)
proc model::params {file} {
  if {![file readable $file]} { fail "parameter file $file not found (make model writes it)" }
  set f [open $file]
  set p [dict create]
  set n 0
  while {[gets $f line] >= 0} {
    incr n
    set w [regexp -inline -all {\S+} $line]
    if {[llength $w] == 0 || [string index [lindex $w 0] 0] eq "#"} continue
    if {[llength $w] < 2} { fail "$file:$n: no value: $line" }
    dict set p [lindex $w 0] [lindex $w 1]
  }
  close $f
  foreach k {corner noise_e} {
    if {![dict exists $p $k]} { fail "$file: $k missing" }
  }
  if {![string is double -strict [dict get $p noise_e]]} { fail "$file: noise_e is not a number" }
  return $p
}

proc model::compile {dir nch} {
  need iverilog
  need vvp
  # Icarus 12 (also on this machine, in /usr/bin) has no break or continue
  catch {exec iverilog -V 2>@1} ver
  if {![regexp {version (\d+)} $ver -> major] || $major < 13} {
    fail "Icarus Verilog 13 needed, [auto_execok iverilog] is: [lindex [split $ver \n] 0]"
  }
  file mkdir $dir
  set vvp [file join $dir tb_model_$nch.vvp]
  if {[catch {exec iverilog -g2012 -Ptb_model.N_CH=$nch -o $vvp \
                model/tb_model.sv model/gf_channel_model.sv rtl/gf_seq.sv 2>@1} msg]} {
    fail "iverilog: $msg"
  }
  return $vvp
}

# events: list of {frame tick electrons channel}; returns {cg_uv_e outputs}, outputs a dict
# keyed "frame,channel" of the held output in volts
proc model::run {vvp params events dir name args} {
  set evf [file join $dir $name.events]
  set outf [file join $dir $name.out]
  set f [open $evf w]
  puts $f "# frame tick electrons channel"
  set nf 1
  foreach e $events {
    puts $f [format "%d %.6f %.6f %d" {*}$e]
    if {[lindex $e 0] > $nf} { set nf [lindex $e 0] }
  }
  close $f
  file delete $outf
  set cmd [list vvp -n $vvp +params=$params +events=$evf +out=$outf {*}$args]
  if {[catch {exec {*}$cmd 2>@1} log]} {
    fail "model run $name failed:\n[join [lrange [split $log \n] end-8 end] \n]"
  }
  if {[string match "*FATAL*" $log] || [string match "*ERROR*" $log]} {
    fail "model run $name:\n$log"
  }
  if {![regexp {cg ([-0-9.eE+]+) uV/e} $log -> cg]} { fail "model run $name: no gain printed" }
  if {![file readable $outf]} { fail "model run $name wrote no output" }
  set out [dict create]
  set f [open $outf]
  while {[gets $f line] >= 0} {
    if {[scan $line "%d %d %g" fr ch v] != 3} { fail "$outf: unparsed line: $line" }
    dict set out $fr,$ch $v
  }
  close $f
  return [list $cg $out]
}

# Gaussian, Box-Muller on Tcl's seeded rand()
proc model::gauss {} {
  set u1 [expr {1.0 - rand()}]
  set u2 [expr {rand()}]
  return [expr {sqrt(-2.0 * log($u1)) * cos(6.283185307179586 * $u2)}]
}
