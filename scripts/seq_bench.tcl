# seq_bench: gf_seq's self-checking bench around the channel model (Icarus).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work   build/seq_tb/bench
set top    gf_seq_tb
set srcs   {tb/gf_seq_tb.sv rtl/gf_seq.sv model/gf_channel_model.sv}
set params tests/cases/model_params_tt.txt

proc die {msg} {
    puts stderr "seq_bench: $msg"
    exit 1
}

# tools and inputs
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { die "$tool not found" }
}
foreach f [concat $srcs [list $params]] {
    if {![file isfile $f]} { die "missing $f" }
}

# compile this tree's sources
file mkdir $work
set vvp $work/$top.vvp
file delete -force $vvp
if {[catch {exec iverilog -g2012 -o $vvp -s $top {*}$srcs 2>@1} msg]} {
    die "compile failed:\n$msg"
}
if {$msg ne ""} { puts stderr $msg }

# run; a $fatal or the bench's cycle time-out exits non-zero
set rc [catch {exec vvp -n $vvp +params=$params +noise=0 2>@1} out]
set fd [open $work/seq_bench.log w]
puts $fd $out
close $fd
if {$rc} { die "run failed (log $work/seq_bench.log):\n$out" }

# figures: every line with " = " is one; failures last, one "failed" line each
set figs {}
set last ""
set named 0
foreach line [split $out \n] {
    if {[regexp {^failed [a-z0-9_.]+: } $line]} {
        incr named
    } elseif {[string first " = " $line] >= 0} {
        if {![regexp {^([a-z][a-z0-9_]*) = (-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)$} $line -> n v]} {
            die "unparsed figure line: $line"
        }
        dict set figs $n $v
        set last $n
    }
    puts $line
}
foreach n {frames_whole ticks_checked pd_cases rst_cases event_out_mv failures} {
    if {![dict exists $figs $n]} { die "no $n printed (log $work/seq_bench.log)" }
}
if {$last ne "failures"} { die "failures is not the last figure" }
if {[dict get $figs failures] != $named} {
    die "failures = [dict get $figs failures] but $named named"
}
exit 0
