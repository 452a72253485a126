# gf_ota: folded-cascode OTA between its two 1.5 pF output MIMs (CLN left, CLP right)
namespace eval ::gf_ota {

variable alone [expr {![info exists ::gf_outdir]}]
variable out [expr {$alone ? "build/layout/gf_ota" : $::gf_outdir}]
file mkdir $out
if {$alone} { file delete {*}[glob -nocomplain -directory $out *.mag] }
variable units0 [units]
units microns
load gf_ota -force
select top cell

proc um {v} { expr {round($v * 200) / 200.0} }
proc at {x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
}
proc rect {layer x0 y0 x1 y1} { at $x0 $y0 $x1 $y1; paint $layer }
proc sq {layer x y hx hy} { rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
proc v1 {x y} { sq metal1 $x $y 0.13 0.16; sq metal2 $x $y 0.16 0.13; sq m2contact $x $y 0.13 0.13 }
proc v2 {x y} { sq metal2 $x $y 0.185 0.14; sq metal3 $x $y 0.165 0.165; sq m3contact $x $y 0.14 0.14 }
proc v3 {x y} { sq metal3 $x $y 0.19 0.16; sq metal4 $x $y 0.165 0.165; sq via3 $x $y 0.16 0.16 }
proc hw {layer x0 x1 y w} { rect $layer $x0 [expr {$y-$w/2}] $x1 [expr {$y+$w/2}] }
proc vw {layer x y0 y1 w} { rect $layer [expr {$x-$w/2}] $y0 [expr {$x+$w/2}] $y1 }
# m2 track with via1s at xs
proc t2 {y xs {ext {}}} {
    set all [concat $xs $ext]
    hw metal2 [expr {[::tcl::mathfunc::min {*}$all]-0.2}] [expr {[::tcl::mathfunc::max {*}$all]+0.2}] $y 0.3
    foreach x $xs { v1 $x $y }
}

# device: generator cell placed by centre; D(name) = cx cy a h pfet
variable D
proc dev {name type l w cx cy} {
    variable D
    set p [string match *pfet* $type]
    set bw [expr {$l + ($p ? 0.94 : 0.58)}]
    set bh [expr {$w + ($p ? 1.0 : 0.88)}]
    at [expr {$cx-$bw/2}] [expr {$cy-$bh/2}] [expr {$cx-$bw/2}] [expr {$cy-$bh/2}]
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 0
    set D($name) [list $cx $cy [expr {$l/2.0}] [expr {$w/2.0}] $p]
}
# strip centre x (side L or R), gate pad y (top or bottom)
proc sx {name side} {
    variable D
    lassign $D($name) cx cy a
    expr {$side eq "L" ? $cx - $a - 0.145 : $cx + $a + 0.145}
}
proc pady {name side} {
    variable D
    lassign $D($name) cx cy a h p
    set o [expr {$h + ($p ? 0.32 : 0.275)}]
    expr {$side eq "T" ? $cy + $o : $cy - $o}
}
proc pad {name side} {
    variable D
    lassign $D($name) cx cy a
    list [expr {$cx-$a+0.02}] [expr {[pady $name $side]-0.115}] [expr {$cx+$a-0.02}] [expr {[pady $name $side]+0.115}]
}
proc cx {name} { variable D; lindex $D($name) 0 }
# rail column between two facing strips, clear of the gate pads
proc col {n1 n2 y0 y1} {
    variable D
    rect metal1 [expr {[cx $n1] + [lindex $D($n1) 2] + 0.13}] $y0 [expr {[cx $n2] - [lindex $D($n2) 2] - 0.13}] $y1
}

# outline
variable W 76.44
variable H 29.0
variable xc 38.22
variable capy 0.7

# ---- output loads: MIM 27.4 x 27.4, bottom plate VSS
at 0 $capy 0 $capy
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CLN w 27.4 l 27.4
select cell CLN
sideways
at 47.18 $capy 47.18 $capy
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CLP w 27.4 l 27.4
select clear

# ---- rails, taps
rect metal1 0 0 $W 0.65
rect psubstratepdiff 0.2 0.15 [expr {$W-0.2}] 0.55
rect locali 0.27 0.24 [expr {$W-0.27}] 0.41
rect psubstratepcontact 0.35 0.24 [expr {$W-0.35}] 0.41
rect viali 0.35 0.24 [expr {$W-0.35}] 0.41
rect metal1 0 [expr {$H-0.65}] $W $H
rect nwell 30.3 22.9 46.14 $H
rect nsubstratendiff 30.6 [expr {$H-0.6}] 45.84 [expr {$H-0.2}]
rect locali 30.67 [expr {$H-0.485}] 45.77 [expr {$H-0.315}]
rect nsubstratencontact 30.75 [expr {$H-0.485}] 45.69 [expr {$H-0.315}]
rect viali 30.75 [expr {$H-0.485}] 45.69 [expr {$H-0.315}]

# ---- rows: cascodes at the ends, so no dummies there
variable rowl {0.5 1 1 1 1 1 1 0.5}
variable rowx {}
variable xr 31.0
foreach l $rowl {
    lappend rowx [expr {$xr + ($l+0.58)/2}]
    set xr [expr {$xr + $l + 0.58 + 0.4}]
}
# NMOS row: tail and CM sinks interdigitated
variable yB 2.5
foreach n {MNC1 MTa MTb MNS1 MNS2 MTc MTd MNC2} x $rowx l $rowl {
    dev $n sky130_fd_pr__nfet_01v8 $l 2 $x $yB
}
# PMOS row: folding sources interdigitated
variable yM 25.6
foreach n {MPC1 MP1a MP2a MP1b MP2b MP1c MP2c MPC2} x $rowx l $rowl {
    dev $n sky130_fd_pr__pfet_01v8 $l 4 $x $yM
}
# input pair ABBA, dummies at both ends
variable yP 18.7
foreach n {DL MIN1a MIN2a MIN2b MIN1b DR} k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    dev $n sky130_fd_pr__nfet_01v8_lvt 0.5 5 [expr {$xc + 1.48*$k}] $yP
}

# ---- guard ring round the pair
proc ring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0+0.45}]  $x0 [expr {$y1-0.45}] $x1 $y1 \
                          $x0 $y0 [expr {$x0+0.45}] $y1  [expr {$x1-0.45}] $y0 $x1 $y1] {
        rect psubstratepdiff $a $b $c $d
        rect metal1 [expr {$a+0.05}] [expr {$b+0.05}] [expr {$c-0.05}] [expr {$d-0.05}]
        if {$c - $a > $d - $b} {
            rect locali [expr {$a+0.06}] [expr {$b+0.14}] [expr {$c-0.06}] [expr {$d-0.14}]
            rect psubstratepcontact [expr {$a+0.14}] [expr {$b+0.14}] [expr {$c-0.14}] [expr {$d-0.14}]
            rect viali [expr {$a+0.14}] [expr {$b+0.14}] [expr {$c-0.14}] [expr {$d-0.14}]
        } else {
            rect locali [expr {$a+0.14}] [expr {$b+0.06}] [expr {$c-0.14}] [expr {$d-0.06}]
            rect psubstratepcontact [expr {$a+0.14}] [expr {$b+0.14}] [expr {$c-0.14}] [expr {$d-0.14}]
            rect viali [expr {$a+0.14}] [expr {$b+0.14}] [expr {$c-0.14}] [expr {$d-0.14}]
        }
    }
}
variable rx0 [expr {$xc - 5.04}]
variable rx1 [expr {$xc + 5.04}]
ring $rx0 14.55 $rx1 22.25
# dummies: gate, source, drain to the ring
foreach n {DL DR} {
    lassign $D($n) x y a h
    set e [expr {$n eq "DL" ? $rx0 + 0.2 : $rx1 - 0.2}]
    rect metal1 $e [expr {$y-$h-0.39}] [expr {$x + ($n eq "DL" ? 0.51 : -0.51)}] [expr {$y+$h+0.39}]
}

# ---- supply columns
foreach {p q} {MTa MTb MNS1 MNS2 MTc MTd} { col $p $q 0.3 [expr {$yB+1.0}] }
foreach {p q} {MP1a MP2a MP1b MP2b MP1c MP2c} { col $p $q [expr {$yM-2.0}] [expr {$H-0.3}] }

# ---- NMOS row wiring
t2 2.0 [list [sx MNC1 R] [sx MNS1 L]]
t2 2.0 [list [sx MNS2 R] [sx MNC2 L]]
t2 3.0 [list [sx MTa L] [sx MTb R] [sx MTc L] [sx MTd R]]
# gates: VBN pairs, VCMFB pair, VCN singles
foreach {p q} {MTa MTb MNS1 MNS2 MTc MTd} {
    rect metal1 [lindex [pad $p T] 0] [lindex [pad $p T] 1] [lindex [pad $q T] 2] [lindex [pad $q T] 3]
}
variable gy [pady MTa T]
variable xbn1 [expr {([cx MTa]+[cx MTb])/2}]
variable xbn2 [expr {([cx MTc]+[cx MTd])/2}]
foreach x [list $xbn1 $xbn2] { vw metal1 $x $gy 4.35 0.26 }
foreach n {MNC1 MNC2} { vw metal1 [cx $n] $gy 4.85 0.26 }
vw metal1 $xc $gy 5.35 0.26
t2 4.35 [list $xbn1 $xbn2]
t2 4.85 [list [cx MNC1] [cx MNC2]]
t2 5.35 [list $xc] [list [expr {$xc-2.0}]]

# ---- PMOS row wiring
t2 26.6 [list [sx MPC1 R] [sx MP1a L] [sx MP1b L] [sx MP1c L]]
t2 24.6 [list [sx MP2a R] [sx MP2b R] [sx MP2c R] [sx MPC2 L]]
# VBP: one gate bar under the six sources
rect metal1 [lindex [pad MP1a B] 0] [lindex [pad MP1a B] 1] [lindex [pad MP2c B] 2] [lindex [pad MP2c B] 3]
variable py [pady MP1a B]
# VCP: cascode gates down to their track
foreach n {MPC1 MPC2} { vw metal1 [cx $n] 22.44 [expr {$py+0.115}] 0.26 }
t2 22.6 [list [cx MPC1] [cx MPC2]]

# ---- pair wiring
t2 20.2 [list [sx MIN1a L] [sx MIN1b R]]
t2 18.7 [list [sx MIN1a R] [sx MIN2a L] [sx MIN2b R] [sx MIN1b L]]
t2 17.2 [list [sx MIN2a R] [sx MIN2b L]] [list [expr {$xc+2.0}]]
# inputs: INN on the B pads, INP one track lower; equal spans
variable qy [pady MIN2a B]
rect metal1 {*}[lrange [pad MIN2a B] 0 1] {*}[lrange [pad MIN2b B] 2 3]
foreach n {MIN1a MIN1b} { vw metal1 [cx $n] [expr {$qy-0.66}] [expr {$qy+0.115}] 0.26 }
t2 [expr {$qy-0.5}] [list [cx MIN1a] [cx MIN1b]]
t2 $qy [list [cx MIN2a] [cx MIN2b]] [list [cx MIN1a] [cx MIN1b]]

# ---- vertical metal3
# outputs: cascode drains, load top plate, pin
variable xon 30.65
variable xop [expr {2*$xc - $xon}]
foreach {x s n} [list $xon L MNC1 $xop R MNC2] {
    vw metal3 $x $yB $H 0.3
    v1 [sx $n $s] $yB
    hw metal2 $x [sx $n $s] $yB 0.28
    v2 $x $yB
}
foreach {x s n} [list $xon L MPC1 $xop R MPC2] {
    v1 [sx $n $s] $yM
    hw metal2 $x [sx $n $s] $yM 0.28
    v2 $x $yM
}
# top plates over to the output lines (m4 band, two via3)
foreach {x e} [list $xon 28.8 $xop 47.64] {
    rect metal4 $e 13.6 $x 15.0
    v3 $x 13.96
    v3 $x 14.64
}
# tail, folding nodes, input pair drops
vw metal3 $xc 3.0 18.7 0.3
v2 $xc 3.0
v2 $xc 18.7
vw metal3 [expr {$xc-2.0}] 20.2 26.6 0.3
v2 [expr {$xc-2.0}] 20.2
v2 [expr {$xc-2.0}] 26.6
vw metal3 [expr {$xc+2.0}] 17.2 24.6 0.3
v2 [expr {$xc+2.0}] 17.2
v2 [expr {$xc+2.0}] 24.6
# ring to the VSS rail
foreach x [list [expr {$rx0+0.225}] [expr {$rx1-0.225}]] {
    vw metal3 $x 0.33 14.775 0.3
    v1 $x 14.775
    v2 $x 14.775
    v1 $x 0.33
    v2 $x 0.33
}
# load bottom plates to the VSS rail
foreach x0 {0 47.18} {
    rect metal3 [expr {$x0+2.0}] 0.05 [expr {$x0+27.26}] [expr {$capy+0.1}]
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$x0 + 3.0 + 4.5*$i}]
        v1 $x 0.33
        v2 $x 0.33
    }
}

# ---- pins: m2 on the outline
proc pin {name idx x y0 y1 drop} {
    if {$drop ne ""} {
        vw metal3 $x [expr {min($y0,$y1) + 0.3}] $drop 0.3
        v2 $x $drop
        v2 $x [expr {min($y0,$y1) + 0.3}]
    }
    rect metal2 [expr {$x-0.185}] $y0 [expr {$x+0.185}] $y1
    at [expr {$x-0.185}] $y0 [expr {$x+0.185}] $y1
    label $name c metal2
    port make $idx
}
variable top [expr {$H-0.6}]
pin INP 3 [expr {$xc-1.0}] 0 0.6 [expr {$qy-0.5}]
pin INN 4 [expr {$xc+1.0}] 0 0.6 $qy
pin OUTP 5 $xop $H $top {}
pin OUTN 6 $xon $H $top {}
pin VBN 7 [expr {$xc+2.0}] 0 0.6 4.35
v1 [expr {$xc-0.9}] $py
pin VBP 8 [expr {$xc-0.9}] $H $top $py
pin VCN 9 [expr {$xc-3.0}] 0 0.6 4.85
pin VCP 10 [expr {$xc+0.9}] $H $top 22.6
pin VCMFB 11 [expr {$xc-2.0}] 0 0.6 5.35
# output lines into their pins
foreach x [list $xon $xop] { v2 $x [expr {$H-0.3}] }
at 0 0 $W 0.65
label VSS c metal1
port make 2
at 0 [expr {$H-0.65}] $W $H
label VDD c metal1
port make 1

select top cell
variable here [pwd]
cd $out
writeall force gf_ota {*}[cellname list children gf_ota]
cd $here
units {*}$units0
}

if {$::gf_ota::alone} { quit -noprompt }
