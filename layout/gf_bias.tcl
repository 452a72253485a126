# gf_bias: beta-multiplier bias, resistor array on the left and the MOS rows beside it
namespace eval ::gf_bias {

variable alone [expr {![info exists ::gf_outdir]}]
variable out [expr {$alone ? "build/layout/gf_bias" : $::gf_outdir}]
file mkdir $out
if {$alone} { file delete {*}[glob -nocomplain -directory $out *.mag] }
variable units0 [units]
variable snap0 [snap]
variable cache {}

# outline (um)
variable W 57.0
variable H 31.6

# um to internal units (5 nm)
proc i {v} { expr {int(round($v * 200.0))} }
proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# m2 track through the given points, cut at the right edge
proc track {y args} {
    variable W
    set x0 [::tcl::mathfunc::min {*}$args]
    set x1 [::tcl::mathfunc::max {*}$args]
    rect metal2 [expr {$x0-0.2}] [expr {$y-0.16}] [expr {min($x1+0.2, $W)}] [expr {$y+0.16}]
}
# m3 riser with a via2 at each given height
proc spine {x args} {
    set y0 [::tcl::mathfunc::min {*}$args]
    set y1 [::tcl::mathfunc::max {*}$args]
    rect metal3 [expr {$x-0.15}] [expr {$y0-0.17}] [expr {$x+0.15}] [expr {$y1+0.17}]
    foreach y $args { via2 $x $y }
}
proc tap {diff contact x0 x1 y} {
    rect $diff $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect locali [expr {$x0+0.07}] [expr {$y-0.085}] [expr {$x1-0.07}] [expr {$y+0.085}]
    rect $contact [expr {$x0+0.15}] [expr {$y-0.085}] [expr {$x1-0.15}] [expr {$y+0.085}]
    rect viali [expr {$x0+0.15}] [expr {$y-0.085}] [expr {$x1-0.15}] [expr {$y+0.085}]
}
proc pin {name idx layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}

# kit device cell placed by its origin
proc dev {name gen x y args} {
    variable cache
    set key [list $gen {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [magic::gencell_makecell sky130::$gen {*}$args]
        load gf_bias
    }
    box values 0 0 0 0
    getcell [dict get $cache $key] child 0 0 parent [i $x] [i $y]
    identify $name
}

# rows and tracks (y)
variable yPb 24.3
variable yNt 19.5
variable ySt 14.6
variable yp {pcs 28.9 VCN 28.9 S 28.9 VBN 29.4 VBP 29.9 VCP 30.4}
variable ym {VBP 23.3 VCP 22.8 pdb 22.3 S 21.8 PD 21.3 VCN 20.8 VBN 20.3}
variable yn {VCN 17.0 VBN 16.5 VBP 16.0 nr 15.5 ncs 15.5 VCP 15.5 S 15.5}
proc yp {net} { variable yp; dict get $yp $net }
proc ym {net} { variable ym; dict get $ym $net }
proc yn {net} { variable yn; dict get $yn $net }

# MOS rows. Nfets hang from the diffusion top yNt with the gate contact above it, pfets stand on
# the diffusion bottom yPb with the gate contact below it. The generator shifts a one-sided
# device 0.155 um (nfet) or 0.18 um (pfet) away from its contact, which the origins undo.
variable G {}
proc mos {name kind w l cx} {
    variable G
    variable yNt
    variable yPb
    if {$kind eq "n"} {
        dev $name sky130_fd_pr__nfet_01v8 $cx [expr {$yNt - $w/2.0 + 0.155}] w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        dev $name sky130_fd_pr__pfet_01v8 $cx [expr {$yPb + $w/2.0 - 0.18}] w $w l $l nf 1 guard 0 topc 0 botc 1
    }
    dict set G $name [list $cx $l $kind $w]
}
proc cx {name} { variable G; lindex [dict get $G $name] 0 }
# Devices in one diffusion, left to right, returning the strip centres. Neighbours share a
# source/drain strip, so the inner nodes of a stack need no wiring.
proc chain {kind w x0 args} {
    set s [expr {$x0 + 0.145}]
    set strips [list $s]
    foreach {name l} $args {
        mos $name $kind $w $l [expr {$s + 0.145 + $l/2.0}]
        set s [expr {$s + $l + 0.29}]
        lappend strips $s
    }
    return $strips
}
# chains 0.4 um apart, returning the strips of each
proc groups {kind w x0 args} {
    set all {}
    foreach g $args {
        set s [chain $kind $w $x0 {*}$g]
        lappend all $s
        set x0 [expr {[lindex $s end] + 0.145 + 0.4}]
    }
    return $all
}
proc padx {name} {
    variable G
    lassign [dict get $G $name] cx l
    set h [expr {max($l/2.0 - 0.02, 0.145)}]
    list [expr {$cx-$h}] [expr {$cx+$h}]
}
proc pady {kind} {
    variable yNt
    variable yPb
    expr {$kind eq "n" ? [list [expr {$yNt+0.16}] [expr {$yNt+0.39}]] : [list [expr {$yPb-0.435}] [expr {$yPb-0.205}]]}
}
# gate bar over the contacts of n1 to n2
proc bar {n1 n2} {
    variable G
    lassign [pady [lindex [dict get $G $n1] 2]] y0 y1
    rect metal1 [lindex [padx $n1] 0] $y0 [lindex [padx $n2] 1] $y1
}
# gate contact at x into a middle track
proc gate {kind x y} {
    lassign [pady $kind] y0 y1
    if {$kind eq "n"} {
        rect metal1 [expr {$x-0.13}] [expr {$y0+0.05}] [expr {$x+0.13}] $y
    } else {
        rect metal1 [expr {$x-0.13}] $y [expr {$x+0.13}] [expr {$y1-0.05}]
    }
    via1 $x $y
}
# strip into an outer track, or into the VSS strap or the VDD rail
proc nsd {name x y} {
    variable G
    variable yNt
    variable ySt
    set yb [expr {$yNt - [lindex [dict get $G $name] 3]}]
    if {$y eq "VSS"} {
        rect metal1 [expr {$x-0.115}] $ySt [expr {$x+0.115}] [expr {$yb+0.05}]
    } else {
        rect metal1 [expr {$x-0.115}] [expr {$y-0.16}] [expr {$x+0.115}] [expr {$yb+0.05}]
        via1 $x $y
    }
}
proc psd {name x y} {
    variable G
    variable yPb
    variable H
    set yt [expr {$yPb + [lindex [dict get $G $name] 3]}]
    if {$y eq "VDD"} {
        rect metal1 [expr {$x-0.115}] [expr {$yt-0.05}] [expr {$x+0.115}] [expr {$H-0.3}]
    } else {
        rect metal1 [expr {$x-0.115}] [expr {$yt-0.05}] [expr {$x+0.115}] [expr {$y+0.16}]
        via1 $x $y
    }
}
# dummy MOS: gate, source and drain under one metal1 block, run into its supply
proc dummy {name} {
    variable G
    variable ySt
    variable H
    lassign [dict get $G $name] cx l kind
    set a [expr {$cx - $l/2.0 - 0.23}]
    set b [expr {$cx + $l/2.0 + 0.23}]
    if {$kind eq "n"} {
        rect metal1 $a $ySt $b [lindex [pady n] 1]
    } else {
        rect metal1 $a [lindex [pady p] 0] $b [expr {$H-0.3}]
    }
}

load gf_bias -force
units internal
snap internal

# ---- rails, taps, well
rect metal1 0 0 $W 0.65
tap psubstratepdiff psubstratepcontact 0.2 [expr {$W-0.2}] 0.35
rect metal1 0 [expr {$H-0.65}] $W $H
rect nwell 22.1 23.5 [expr {$W-0.2}] $H
tap nsubstratendiff nsubstratencontact 22.5 [expr {$W-0.6}] [expr {$H-0.4}]
# VSS strap under the n row, down to the rail at both ends
rect metal1 22.1 [expr {$ySt-0.3}] [expr {$W-0.2}] [expr {$ySt+0.3}]
tap psubstratepdiff psubstratepcontact 22.6 [expr {$W-0.6}] $ySt
rect metal1 22.1 0.5 22.5 $ySt
rect metal1 [expr {$W-0.6}] 0.5 [expr {$W-0.2}] $ySt

# ---- R2/R3 array, 24 straight segments of 24.1 um
# Column 0 is a dummy, 1-12 are R3 (VDD at the top of 1, pcs at the top of 12), 13-22 are R2
# (VSS at the bottom of 13, ncs at the bottom of 22) and 23 is a dummy.
variable xr0 1.2
variable rp 0.83
variable yr 15.88
variable lr 24.1
dev R23 sky130_fd_pr__res_high_po_0p35 [expr {$xr0 + 11.5*$rp}] $yr w 0.35 l $lr nx 24 guard 0
proc xr {k} { variable xr0; variable rp; expr {$xr0 + $k*$rp} }
# A head's metal spans l/2 - 0.055 to l/2 + 2.05 um from the segment's centre. Series links
# cross the outer ends of the heads.
proc reach {l} { expr {$l/2.0 + 2.05} }
proc link {x0 k y0 y1} {
    variable rp
    rect metal1 [expr {$x0 + $k*$rp - 0.125}] $y0 [expr {$x0 + ($k+1)*$rp + 0.125}] $y1
}
variable rb [expr {$yr - [reach $lr]}]
variable rt [expr {$yr + [reach $lr]}]
foreach k {1 3 5 7 9 11 14 16 18 20} { link $xr0 $k $rb [expr {$rb+0.4}] }
foreach k {2 4 6 8 10 13 15 17 19 21} { link $xr0 $k [expr {$rt-0.4}] $rt }
# dummies, both heads to VSS
foreach k {0 23} { rect metal1 [expr {[xr $k]-0.125}] 0.5 [expr {[xr $k]+0.125}] $rt }
rect metal1 [expr {[xr 1]-0.125}] [expr {$rt-0.4}] [expr {[xr 1]+0.125}] [expr {$H-0.3}]
rect metal1 [expr {[xr 13]-0.125}] 0.5 [expr {[xr 13]+0.125}] [expr {$rb+0.67}]

# ---- columns (x of the diffusion's left edge)
variable xA 22.7
variable xB 27.15
variable xC 40.23
variable xD 46.88

# cascode stacks at the resistor end, M8 (pcs to VCP) over M6 (ncs to VCN)
variable sM8 [chain p 4 $xA M8d 0.5 M8c 0.5 M8b 0.5 M8a 0.5]
variable sM6 [chain n 2 $xA M6d 0.5 M6c 0.5 M6b 0.5 M6a 0.5]

# nfet mirror, M2a-d round M1 and a dummy at each end
lassign [groups n 2 $xB {DN1 1} {M2a 1 M2b 1} {M1 1} {M2c 1 M2d 1} {DN2 1}] - sM2ab sM1 sM2cd
# pfet mirror over M1, a dummy at each end. M3 and M4 are single W=4 devices. Split into W=2
# halves they fall in another model bin, which moves VBP and cuts the W=4 mirrors' current 15 %.
lassign [groups p 4 [expr {$xB+2.625}] {DP1 1} {M3 1 M4 1} {DP2 1}] - sM34
foreach d {DN1 DN2 DP1 DP2} { dummy $d }

# cascode stacks at the far side, M5 (VCN to VDD) over M7 (VCP to VSS)
variable sM5 [chain p 4 $xC M5a 1 M5b 1 M5c 1 M5d 1]
variable sM7 [chain n 2 $xC M7a 1 M7b 1 M7c 1 M7d 1]

# start-up and PD
variable sSU [chain p 0.42 $xD Msu 1 Msf 0.5]
variable sSL [chain n 0.42 $xD Msl 1 Mss 0.5]
variable xD2 [expr {$xD + 3.17}]
variable sJ [chain p 1 $xD2 Mj 0.5 Mjs 0.5]
variable sC12 [chain n 0.42 $xD2 Mc1 0.5 Mc2 0.5]
variable xD4 [expr {$xD2 + 2.87}]
variable sI2 [chain p 0.84 $xD4 Mi2 0.15]
variable sI1 [chain n 0.42 $xD4 Mi1 0.15]
variable xD3 [expr {$xD4 + 1.63}]
variable sC34 [chain p 0.42 $xD3 Mc3 0.5 Mc4 0.5]

# ---- R1, three 3.85 um segments between two dummies, under M1
variable xq0 [expr {[cx M1] - 2*$rp}]
variable yq 8.5
variable lq 3.85
dev R1 sky130_fd_pr__res_high_po_0p35 [cx M1] $yq w 0.35 l $lq nx 5 guard 0
variable qb [expr {$yq - [reach $lq]}]
variable qt [expr {$yq + [reach $lq]}]
link $xq0 1 $qb [expr {$qb+0.4}]
link $xq0 2 [expr {$qt-0.4}] $qt
foreach k {0 4} { rect metal1 [expr {$xq0+$k*$rp-0.125}] 0.5 [expr {$xq0+$k*$rp+0.125}] $qt }
rect metal1 [expr {$xq0+3*$rp-0.125}] 0.5 [expr {$xq0+3*$rp+0.125}] [expr {$qb+0.4}]

# ---- spines (x)
variable xVBP 34.0
variable xVBN 36.8
variable xVCN 39.5
variable xVCP 41.0
variable xS 46.5
variable xPD [expr {$xD4 + 1.18}]

# ---- cascode stacks
lassign $sM8 a - xg - b
psd M8d $a [yp pcs]
psd M8a $b [yp VCP]
lassign $sM6 a - - - b
nsd M6d $a [yn ncs]
nsd M6a $b [yn VCN]
bar M8d M8a
bar M6d M6a
gate p $xg [ym VCP]
gate n $xg [ym VCN]

lassign $sM5 a - - - b
psd M5a $a [yp VCN]
psd M5d $b VDD
lassign $sM7 a - - - b
nsd M7a $a [yn VCP]
nsd M7d $b VSS
bar M5a M5d
bar M7a M7d
gate p [lindex $sM5 2] [ym VBP]
gate n [lindex $sM7 2] [ym VBN]

# ---- mirrors
lassign $sM2ab a b c
nsd M2a $a [yn nr]
nsd M2a $b [yn VBP]
nsd M2b $c [yn nr]
lassign $sM1 a b
nsd M1 $a VSS
nsd M1 $b [yn VBN]
lassign $sM2cd a b c
nsd M2c $a [yn nr]
nsd M2c $b [yn VBP]
nsd M2d $c [yn nr]
bar M2a M2d
gate n [cx M1] [ym VBN]

lassign $sM34 a b c
psd M3 $a [yp VBN]
psd M3 $b VDD
psd M4 $c [yp VBP]
bar M3 M4
gate p $b [ym VBP]

# ---- start-up and PD clamps
lassign $sSU a b c
psd Msu $a VDD
psd Msu $b [yp S]
psd Msf $c VDD
lassign $sSL a b c
nsd Msl $a [yn S]
nsd Mss $c [yn VCN]
lassign $sJ a b c
psd Mj $a [yp VBN]
psd Mjs $c VDD
lassign $sC12 a b c
nsd Mc1 $a [yn VBN]
nsd Mc1 $b VSS
nsd Mc2 $c [yn VCN]
lassign $sC34 a b c
psd Mc3 $a [yp VBP]
psd Mc3 $b VDD
psd Mc4 $c [yp VCP]
bar Mc1 Mc2
bar Mc3 Mc4
# Msu sits over Msl, so their gate stubs take either side of the column.
gate p [expr {[cx Msu]-0.3}] [ym VBP]
gate n [expr {[cx Msu]+0.3}] [ym VCP]
gate p [cx Mj] [ym S]
gate p [lindex $sC34 1] [ym pdb]
# one column each joins the gate contacts of Msf and Mss (pdb) and of Mjs and Mc2 (PD)
foreach {name net} {Msf pdb Mjs PD} {
    set x [cx $name]
    rect metal1 [expr {$x-0.13}] [lindex [pady n] 0] [expr {$x+0.13}] [lindex [pady p] 1]
    via1 $x [ym $net]
}

# ---- PD inverter, gate column in the middle and pdb line on its left
variable xi [cx Mi1]
lassign $sI1 a b
nsd Mi1 $b VSS
psd Mi2 [lindex $sI2 1] VDD
rect metal1 [expr {$xi-0.145}] [lindex [pady n] 0] [expr {$xi+0.145}] [lindex [pady p] 1]
via1 $xi [ym PD]
rect metal1 [expr {$xi-0.74}] [expr {$yNt-0.42}] [expr {$xi-0.45}] [expr {$yPb+0.84}]
rect metal1 [expr {$xi-0.74}] [expr {$yNt-0.42}] [expr {$a+0.115}] $yNt
rect metal1 [expr {$xi-0.74}] $yPb [expr {$a+0.115}] [expr {$yPb+0.84}]
via1 [expr {$xi-0.595}] [ym pdb]

# ---- tracks
# p side
track [yp pcs] [xr 12] [lindex $sM8 0]
via1 [xr 12] [yp pcs]
track [yp VCN] $xVCN [lindex $sM5 0]
track [yp S] $xS [lindex $sSU 1]
track [yp VBN] [lindex $sM34 0] $xVBN [lindex $sJ 0]
track [yp VBP] [lindex $sM34 2] $xVBP [lindex $sC34 0]
track [yp VCP] [lindex $sM8 4] $xVCP [lindex $sC34 2]
# middle, the bias lines running on to their pins
track [ym VBP] [lindex $sM34 1] $xVBP [expr {[cx Msu]-0.3}] $W
track [ym VCP] $xg $xVCP [expr {[cx Msu]+0.3}] $W
track [ym VCN] $xg $xVCN $W
track [ym VBN] [cx M1] $xVBN [lindex $sM7 2] $W
track [ym pdb] [cx Msf] [expr {$xi-0.595}] [lindex $sC34 1]
track [ym S] $xS [cx Mj]
track [ym PD] [cx Mjs] $xi $xPD
# n side
track [yn ncs] 21.8 [lindex $sM6 0]
track [yn nr] [lindex $sM2ab 0] [lindex $sM2cd 2]
track [yn VCP] [lindex $sM7 0] $xVCP
track [yn S] $xS [lindex $sSL 0]
track [yn VBP] [lindex $sM2ab 1] $xVBP [lindex $sM2cd 1]
track [yn VBN] [lindex $sM1 1] $xVBN [lindex $sC12 0]
track [yn VCN] [lindex $sM6 4] $xVCN [lindex $sC12 2]

# ---- spines
spine $xVBP [yn VBP] [ym VBP] [yp VBP]
spine $xVBN [yn VBN] [ym VBN] [yp VBN]
spine $xVCN [yn VCN] [ym VCN] [yp VCN]
spine $xVCP [yn VCP] [ym VCP] [yp VCP]
spine $xS [yn S] [ym S] [yp S]

# ---- resistor ends
# ncs from R2's bottom end, m2 round the corner of the array
via1 [xr 22] [expr {$rb+0.67}]
rect metal2 [expr {[xr 22]-0.16}] [expr {$rb+0.51}] 21.96 [expr {$rb+0.83}]
rect metal2 21.64 [expr {$rb+0.51}] 21.96 [expr {[yn ncs]+0.16}]
# nr from R1's top end up to its track
via1 [expr {$xq0+$rp}] [expr {$qt-0.6}]
rect metal2 [expr {$xq0+$rp-0.16}] [expr {$qt-0.6}] [expr {$xq0+$rp+0.16}] [yn nr]

# ---- pins, in the schematic's order
pin VDD 1 metal1 0 [expr {$H-0.65}] $W $H
pin VSS 2 metal1 0 0 $W 0.65
spine $xPD 0.35 [ym PD]
pin PD 3 metal2 [expr {$xPD-0.185}] 0 [expr {$xPD+0.185}] 0.6
foreach {net idx} {VBN 4 VBP 5 VCN 6 VCP 7} {
    pin $net $idx metal2 [expr {$W-0.6}] [expr {[ym $net]-0.16}] $W [expr {[ym $net]+0.16}]
}

select clear
box values 0 0 [i $W] [i $H]
property FIXED_BBOX "0 0 [i $W] [i $H]"
set ::gf_bias_size [list $W $H]
units {*}$units0
snap $snap0
variable here [pwd]
cd $out
writeall force gf_bias {*}[cellname list children gf_bias]
cd $here
}

if {$::gf_bias::alone} { quit -noprompt }
