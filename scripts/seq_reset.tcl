# seq_reset: gf_seq's reset test in Icarus, from power-up under rst_n alone and under pd alone.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work build/seq_tb/reset
set top  gf_seq_reset_tb
set srcs {tb/gf_seq_reset_tb.sv rtl/gf_seq.sv}

proc die {msg} {
    puts stderr "seq_reset: $msg"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { die "$tool not found" }
}
foreach f $srcs {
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

set rc [catch {exec vvp -n $vvp 2>@1} out]
set fd [open $work/seq_reset.log w]
puts $fd $out
close $fd
if {$rc} { die "run failed (log $work/seq_reset.log):\n$out" }

# figures: every line with " = " is one; x_outputs last; each the sum of its named unknowns
set figs {}
set last ""
set named 0
set named_reg 0
foreach line [split $out \n] {
    if {[regexp {^unknown register [a-z0-9_]+ in the [a-z_]+ run: ([0-9]+) clock edges} $line -> n]} {
        incr named_reg $n
    } elseif {[regexp {^unknown [a-z0-9_]+ in the [a-z_]+ run: ([0-9]+) clock edges} $line -> n]} {
        incr named $n
    } elseif {[string first " = " $line] >= 0} {
        if {![regexp {^([a-z][a-z0-9_]*) = (-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)$} $line -> n v]} {
            die "unparsed figure line: $line"
        }
        dict set figs $n $v
        set last $n
    }
    puts $line
}
foreach n {edges_checked frames_begun x_state x_outputs} {
    if {![dict exists $figs $n]} { die "no $n printed (log $work/seq_reset.log)" }
}
if {$last ne "x_outputs"} { die "x_outputs is not the last figure" }
if {[dict get $figs x_outputs] != $named} {
    die "x_outputs = [dict get $figs x_outputs] but $named named"
}
if {[dict get $figs x_state] != $named_reg} {
    die "x_state = [dict get $figs x_state] but $named_reg named"
}
exit 0
