# Shapes, vias, pins and placement for the assembled cells (gf_out, gf_channel and its pair)
namespace eval ::wires {
namespace export *

# um to internal units (5 nm)
proc i {v} { expr {int(round($v * 200.0))} }
proc R {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}
proc sq {layer x y hx {hy {}}} {
    if {$hy eq {}} { set hy $hx }
    R $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# vias with their pads, as the leaves draw them
proc v1 {x y} { sq metal1 $x $y 0.13 0.16; sq metal2 $x $y 0.16 0.13; sq m2contact $x $y 0.13 }
proc v2 {x y} { sq metal2 $x $y 0.185 0.14; sq metal3 $x $y 0.165; sq m3contact $x $y 0.14 }
proc v3 {x y} { sq metal3 $x $y 0.19 0.16; sq metal4 $x $y 0.165; sq via3 $x $y 0.16 }
proc v4 {x y} { sq metal4 $x $y 0.59; sq metal5 $x $y 0.71; sq via4 $x $y 0.59 }
# a stack from metal a to metal b (1 to 5)
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        v$k $x $y
        if {$k > $a && $k == 3} { sq metal3 $x $y 0.25 }
    }
}

# wires: horizontal at y, vertical at x, width w (default the layer's minimum and a little);
# both ends run on by w/2, so corners are square
variable wmin {metal1 0.3 metal2 0.3 metal3 0.4 metal4 0.4 metal5 1.6}
proc h {layer y x0 x1 {w {}}} {
    variable wmin
    if {$w eq {}} { set w [dict get $wmin $layer] }
    R $layer [expr {min($x0,$x1)-$w/2.0}] [expr {$y-$w/2.0}] [expr {max($x0,$x1)+$w/2.0}] [expr {$y+$w/2.0}]
}
proc v {layer x y0 y1 {w {}}} {
    variable wmin
    if {$w eq {}} { set w [dict get $wmin $layer] }
    R $layer [expr {$x-$w/2.0}] [expr {min($y0,$y1)-$w/2.0}] [expr {$x+$w/2.0}] [expr {max($y0,$y1)+$w/2.0}]
}

proc pin {name idx layer x0 y0 x1 y1 {use {}}} {
    R $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
    if {$use ne {}} { port use $use }
}

proc place {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
    identify $inst
}

# a leaf's pin rectangle (um, in the leaf's own frame), read from its written .mag
variable pins
proc pinrect {dir cell name} {
    variable pins
    if {![info exists pins($cell)]} {
        set f [open [file join $dir $cell.mag]]
        set d {}
        foreach line [split [read $f] \n] {
            if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> l x0 y0 x1 y1 n]} {
                dict set d $n [list [expr {$x0/200.0}] [expr {$y0/200.0}] [expr {$x1/200.0}] [expr {$y1/200.0}] $l]
            }
        }
        close $f
        set pins($cell) $d
    }
    if {![dict exists $pins($cell) $name]} { error "no pin $name on $cell" }
    dict get $pins($cell) $name
}
# a pin's centre in the parent, for a leaf placed unrotated at (x, y)
proc at {dir cell name x y} {
    lassign [pinrect $dir $cell $name] x0 y0 x1 y1
    list [expr {$x + ($x0+$x1)/2.0}] [expr {$y + ($y0+$y1)/2.0}]
}

}
