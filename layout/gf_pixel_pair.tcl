# gf_pixel_pair: this pixel (A) and its neighbour (B), mirrored about the shared edge
set ::gf_outdir build/layout/gf_pixel_pair
file mkdir $::gf_outdir
file delete {*}[glob -nocomplain -directory $::gf_outdir *.mag]
source layout/gf_pixel.tcl

namespace eval ::gfpair {

proc i {v} { expr {int(round($v * 200.0))} }
proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc vm2 {x y0 y1} { rect metal2 [expr {$x-0.16}] $y0 [expr {$x+0.16}] $y1 }
proc hm3 {y x0 x1} { rect metal3 [expr {min($x0,$x1)-0.25}] [expr {$y-0.2}] [expr {max($x0,$x1)+0.25}] [expr {$y+0.2}] }
proc pin {name idx layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}

# With the pads centred, a mirror about either edge keeps them a pitch apart. We keep the one
# about A's right edge, which puts the neighbour's X and COL nearest this pixel's X.
variable edge right

variable W 50.4
variable H 148.5
variable Hc 7.0
# pixel x (um, in gf_pixel) to pair x, for A and for the mirrored B
if {$edge eq "right"} {
    proc ax {x} { expr {$x} }
    proc bx {x} { variable W; expr {2*$W - $x} }
} else {
    proc ax {x} { variable W; expr {$W + $x} }
    proc bx {x} { variable W; expr {$W - $x} }
}

load gf_pixel_pair -force
set units0 [units]
set snap0 [snap]
units internal
snap internal

foreach {name x flip} [list xa [ax 0] "" xb [bx 0] h] {
    box values 0 0 0 0
    getcell gf_pixel {*}$flip child 0 0 parent [i $x] [i $Hc]
    identify $name
}

# shared nets joined by metal3 buses under the pixels
# VDD and VSS need none, because both pixels' rails run the full width and abut.
variable top [expr {$Hc + 0.3}]
variable pins {VRST 3.1 RSTB 3.9 VBN 4.7 CLAMP 40.0 VCM 45.52}
variable y [expr {$Hc - 1.2}]
foreach {net x} $pins {
    via2 [ax $x] $y
    via2 [bx $x] $y
    hm3 $y [ax $x] [bx $x]
    vm2 [ax $x] 0 $top
    vm2 [bx $x] [expr {$y-0.185}] $top
    set y [expr {$y - 1.0}]
}
vm2 [ax 2.3] 0 $top

# X and COL of each pixel straight down to the bottom edge
# The neighbour's X and COL lines stay at least 8.3 um from this pixel's X line, with this
# pixel's own COL and VCM lines between them, and the neighbour's COL over 20 um from this pixel's
# SN pad. Only 4 aF onto SN is already 3 e, while X on its 4 pF takes about 4 fF.
foreach x {44.48 48.0} {
    vm2 [ax $x] 0 $top
    vm2 [bx $x] 0 $top
}

# VSS strip along the bottom, tied to both rails at the outer edges
rect metal1 0 0 [expr {2*$W}] 0.6
rect metal1 0 0 0.6 [expr {$Hc + 0.3}]
rect metal1 [expr {2*$W - 0.6}] 0 [expr {2*$W}] [expr {$Hc + 0.3}]

# ports, in the schematic's order
proc stub {x} { list [expr {$x-0.16}] 0 [expr {$x+0.16}] 0.3 }
variable xp $::gf_pixel::xp
variable ys [expr {$Hc + $::gf_pixel::ys}]
pin VDD 1 metal2 {*}[stub [ax 2.3]]
pin VSS 2 metal1 0 0 [expr {2*$W}] 0.3
pin SNA 3 metal5 [ax [expr {$xp-1.5}]] [expr {$ys-1.5}] [ax [expr {$xp+1.5}]] [expr {$ys+1.5}]
pin SNB 4 metal5 [bx [expr {$xp-1.5}]] [expr {$ys-1.5}] [bx [expr {$xp+1.5}]] [expr {$ys+1.5}]
set k 5
foreach net {VRST RSTB VBN CLAMP VCM} {
    pin $net $k metal2 {*}[stub [ax [dict get $pins $net]]]
    incr k
}
pin COLA 10 metal2 {*}[stub [ax 48.0]]
pin COLB 11 metal2 {*}[stub [bx 48.0]]
pin XA 12 metal2 {*}[stub [ax 44.48]]
pin XB 13 metal2 {*}[stub [bx 44.48]]

select clear
box values 0 0 [i [expr {2*$W}]] [i [expr {$Hc + $H}]]
property FIXED_BBOX "0 0 [i [expr {2*$W}]] [i [expr {$Hc + $H}]]"
units {*}$units0
snap $snap0
variable here [pwd]
cd $::gf_outdir
writeall force gf_pixel_pair
cd $here
}

quit -noprompt
