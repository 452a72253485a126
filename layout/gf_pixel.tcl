# gf_pixel: sense node pad in the middle of the top edge, X and the pins at the bottom edge
namespace eval ::gf_pixel {

variable alone [expr {![info exists ::gf_outdir]}]
variable out [expr {$alone ? "build/layout/gf_pixel" : $::gf_outdir}]
file mkdir $out
if {$alone} { file delete {*}[glob -nocomplain -directory $out *.mag] }
variable units0 [units]
variable snap0 [snap]
variable cache {}

# um to internal units (5 nm)
proc i {v} { expr {int(round($v * 200.0))} }
proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}
proc sq {layer x y r} { rect $layer [expr {$x-$r}] [expr {$y-$r}] [expr {$x+$r}] [expr {$y+$r}] }
proc via1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
proc via2 {x y} { sq metal2 $x $y 0.185; sq metal3 $x $y 0.25; sq via2 $x $y 0.14 }
proc via3 {x y} { sq metal3 $x $y 0.25; sq metal4 $x $y 0.25; sq via3 $x $y 0.16 }
proc via4 {x y} { sq metal4 $x $y 0.59; sq metal5 $x $y 0.71; sq via4 $x $y 0.59 }
# m2 lines, 0.32 wide
proc hm2 {y x0 x1} { rect metal2 [expr {min($x0,$x1)-0.16}] [expr {$y-0.16}] [expr {max($x0,$x1)+0.16}] [expr {$y+0.16}] }
proc vm2 {x y0 y1} { rect metal2 [expr {$x-0.16}] [expr {min($y0,$y1)-0.16}] [expr {$x+0.16}] [expr {max($y0,$y1)+0.16}] }
proc vm3 {x y0 y1} { rect metal3 [expr {$x-0.2}] [expr {min($y0,$y1)-0.25}] [expr {$x+0.2}] [expr {max($y0,$y1)+0.25}] }

# kit device cell at its origin ("h" mirrors it)
proc dev {name gen x y {orient ""} args} {
    variable cache
    set key [list $gen {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [magic::gencell_makecell sky130::$gen {*}$args]
        load gf_pixel
    }
    box values 0 0 0 0
    getcell [dict get $cache $key] {*}$orient child 0 0 parent [i $x] [i $y]
    identify $name
}
# MOS placed by the centre of its diffusion, gate contact on top or below. The generator shifts
# the diffusion 0.155 um (nfet) or 0.18 um (pfet) away from a one-sided gate contact, so we undo it.
proc mos {name gen x y w l top} {
    set off [expr {[string match *pfet* $gen] ? 0.18 : 0.155}]
    set y0 [expr {$y + ($top ? $off : -$off)}]
    dev $name $gen $x $y0 "" w $w l $l nf 1 guard 0 topc $top botc [expr {1 - $top}]
}
proc pin {name idx layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}

# source/drain strip to a vertical line clear of the gate contact (s = -1 left, +1 right)
proc sdline {x l s yd0 yd1 ya yb} {
    set a [expr {$l/2 + 0.3}]
    set b [expr {$l/2 + 0.59}]
    rect metal1 [expr {$x + $s*($l/2 + 0.03)}] $yd0 [expr {$x + $s*$b}] $yd1
    rect metal1 [expr {$x + $s*$a}] $ya [expr {$x + $s*$b}] $yb
    expr {$x + $s*($a + $b)/2}
}
# strip carried past the diffusion, away from the gate contact
proc strip {x l s y0 y1} {
    rect metal1 [expr {$x + $s*($l/2 + 0.03)}] $y0 [expr {$x + $s*($l/2 + 0.26)}] $y1
    expr {$x + $s*($l/2 + 0.145)}
}
proc ptap {x0 x1 y} {
    rect psubstratepdiff $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect locali [expr {$x0+0.07}] [expr {$y-0.085}] [expr {$x1-0.07}] [expr {$y+0.085}]
    rect psubstratepcontact [expr {$x0+0.15}] [expr {$y-0.085}] [expr {$x1-0.15}] [expr {$y+0.085}]
    rect viali [expr {$x0+0.15}] [expr {$y-0.085}] [expr {$x1-0.15}] [expr {$y+0.085}]
}
proc ntap {x0 x1 y} {
    rect nsubstratendiff $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect locali [expr {$x0+0.07}] [expr {$y-0.085}] [expr {$x1-0.07}] [expr {$y+0.085}]
    rect nsubstratencontact [expr {$x0+0.15}] [expr {$y-0.085}] [expr {$x1-0.15}] [expr {$y+0.085}]
    rect viali [expr {$x0+0.15}] [expr {$y-0.085}] [expr {$x1-0.15}] [expr {$y+0.085}]
}

load gf_pixel -force
units internal
snap internal

# outline 50.4 x 148.5 um
variable W 50.4
variable H 148.5

# ---- MIM grid, Ccl in rows 0-1 and CBL in rows 2-4
# We mirror column 0 to put the generator's bottom-plate strips on the outer edges, which leaves
# the middle gap free for the top-plate bridges.
variable PY 23.85
variable c0 12.535
variable c1 37.835
variable Y0 24.5
proc cy {r} { variable Y0; variable PY; expr {$Y0 + $r*$PY} }
variable mim {w 22.21 l 22.21}
foreach r {0 1} k {0 2} {
    dev CCL$k sky130_fd_pr__cap_mim_m3_1 $c0 [cy $r] h {*}$mim
    dev CCL[expr {$k+1}] sky130_fd_pr__cap_mim_m3_1 $c1 [cy $r] "" {*}$mim
}
foreach r {2 3 4} k {0 2 4} {
    dev CBL$k sky130_fd_pr__cap_mim_m3_1 $c0 [cy $r] h {*}$mim
    dev CBL[expr {$k+1}] sky130_fd_pr__cap_mim_m3_1 $c1 [cy $r] "" {*}$mim
}
# CSH above CBL, bottom plate in the VSS plane
variable xh [expr {$c1 + 3.205}]
variable yh [expr {[cy 4] + 11.105 + 0.9 + 7.9}]
dev CSH sky130_fd_pr__cap_mim_m3_1 $xh $yh "" w 15.8 l 15.8

# bottom plates merged per net
# The COL and VSS planes are 1.24 um apart, just over capm.2b (1.2 um).
rect metal3 0.5 [expr {[cy 0]-11.305}] 49.87 [expr {[cy 1]+11.305}]
rect metal3 0.5 [expr {[cy 2]-11.305}] 49.87 [expr {[cy 4]+11.305}]
rect metal3 28.0 [expr {[cy 4]+11.0}] 49.87 [expr {$yh-8.0}]

# top plates bridged per net
foreach rows {{0 1} {2 3 4}} {
    foreach r $rows {
        rect metal4 24.0 [expr {[cy $r]-3}] 26.4 [expr {[cy $r]+3}]
    }
    foreach r [lrange $rows 0 end-1] {
        foreach x [list [expr {$c0+0.73}] [expr {$c1-0.73}]] {
            rect metal4 [expr {$x-3}] [expr {[cy $r]+10.8}] [expr {$x+3}] [expr {[cy [expr {$r+1}]]-10.8}]
        }
    }
}
# COL from Ccl's right strip up to CBL
variable yg [expr {[cy 1]+11.2}]
rect metal4 49.37 [expr {$yg}] 49.85 [expr {$yg+1.1}]
rect metal4 46.0 [expr {$yg+0.5}] 49.85 [expr {$yg+1.1}]
rect metal4 46.0 [expr {$yg+0.5}] 47.0 [expr {[cy 2]-10.7}]

# ---- clamp drivers and TG below Ccl
variable yVDD 11.05
rect metal1 0 0 $W 0.65
ptap 5.6 [expr {$W-0.5}] 0.35
rect metal1 0 [expr {$yVDD-0.3}] $W [expr {$yVDD+0.3}]
variable x1 40.0
variable x2 42.3
variable x3 45.0
rect nwell [expr {$x1-1.0}] 5.3 [expr {$x3+1.5}] 11.5
ntap [expr {$x1-0.7}] [expr {$x3+1.2}] $yVDD

# n and p rows
variable ynb 1.6
variable ypb 5.95
mos MDI1n sky130_fd_pr__nfet_01v8 $x1 [expr {$ynb+0.21}] 0.42 0.15 1
mos MDI2n sky130_fd_pr__nfet_01v8 $x2 [expr {$ynb+0.21}] 0.42 0.15 1
mos MCLn sky130_fd_pr__nfet_01v8_lvt $x3 [expr {$ynb+1.0}] 2.0 0.15 1
mos MDI1p sky130_fd_pr__pfet_01v8 $x1 [expr {$ypb+0.42}] 0.84 0.15 0
mos MDI2p sky130_fd_pr__pfet_01v8 $x2 [expr {$ypb+0.42}] 0.84 0.15 0
mos MCLp sky130_fd_pr__pfet_01v8_lvt $x3 [expr {$ypb+2.0}] 4.0 0.35 0

# inverters
foreach x [list $x1 $x2] {
    strip $x 0.15 -1 0.5 $ynb
    strip $x 0.15 -1 [expr {$ypb+0.84}] [expr {$yVDD-0.2}]
    sdline $x 0.15 1 $ynb [expr {$ynb+0.42}] $ynb [expr {$ypb+0.84}]
    sdline $x 0.15 1 $ypb [expr {$ypb+0.84}] $ynb [expr {$ypb+0.84}]
    rect metal1 [expr {$x-0.145}] [expr {$ynb+0.58}] [expr {$x+0.145}] [expr {$ypb-0.205}]
}
variable ycld 4.5
variable yclb 5.2
# CLAMP into the first inverter
via1 $x1 3.0
vm2 $x1 0.16 3.0
# clb to MDI2 and MCLp
via1 [expr {$x1+0.52}] $yclb
via1 $x2 $yclb
hm2 $yclb [expr {$x1+0.52}] $x3
# cld to MCLn
via1 [expr {$x2+0.52}] $ycld
hm2 $ycld [expr {$x2+0.52}] $x3
# TG gates
rect metal1 [expr {$x3-0.145}] [expr {$ynb+2.16}] [expr {$x3+0.145}] $ycld
via1 $x3 $ycld
rect metal1 [expr {$x3-0.155}] $yclb [expr {$x3+0.155}] [expr {$ypb-0.205}]
via1 $x3 $yclb
# TG sides, X left and VCM right
variable xX [sdline $x3 0.15 -1 $ynb [expr {$ynb+2}] 0.89 [expr {$ypb+4}]]
sdline $x3 0.35 -1 $ypb [expr {$ypb+4}] 0.89 [expr {$ypb+4}]
rect metal1 [expr {$xX-0.145}] [expr {$ypb+4}] [expr {$xX+0.145}] 10.56
variable xVCM [sdline $x3 0.15 1 $ynb [expr {$ynb+2}] 0.89 [expr {$ypb+4}]]
sdline $x3 0.35 1 $ypb [expr {$ypb+4}] 0.89 [expr {$ypb+4}]
via1 $xX 1.05
via1 $xVCM 1.05
vm2 $xX 0.16 1.05
vm2 $xVCM 0.16 1.05

# X up to Ccl's top plate
# Its m3 landing stays 1.34 um clear of every capm (Magic's capm.11).
via1 $xX 10.4
vm2 $xX 10.4 11.6
via2 $xX 11.6
via3 $xX 11.6
rect metal4 [expr {$xX-0.25}] 11.6 [expr {$xX+0.25}] [expr {[cy 0]-10.7}]
# COL plate down to its pin
variable xCOL 48.0
rect metal3 [expr {$xCOL-0.25}] 11.35 [expr {$xCOL+0.25}] [expr {[cy 0]-11.2}]
via2 $xCOL 11.6
vm2 $xCOL 0.16 11.6

# ---- supplies and controls up the left edge
variable xl {VSS 1.5 VDD 2.3 VRST 3.1 RSTB 3.9 VBN 4.7}
variable yTop [expr {[cy 4]+11.305}]
variable yRail [expr {$yTop+0.8}]
variable yVBN [expr {$yTop+1.8}]
variable yRSTB [expr {$yTop+2.6}]
variable yVRST [expr {$yTop+3.4}]
variable yVDDb [expr {$yTop+4.2}]
variable ys [expr {$H-3.3}]
variable xp [expr {$W/2}]
variable xs [expr {$xp-2.59}]
variable yF [expr {$ys-1.0}]
variable yFs [expr {$ys-3.0}]
vm2 [dict get $xl VSS] 0.16 $yRail
vm2 [dict get $xl VDD] 0.16 $yFs
vm2 [dict get $xl VRST] 0.16 $yVRST
vm2 [dict get $xl RSTB] 0.16 $yRSTB
vm2 [dict get $xl VBN] 0.16 $yVBN
via1 [dict get $xl VSS] 0.325
via1 [dict get $xl VDD] $yVDD
foreach r {2 3 4} { via2 [dict get $xl VSS] [cy $r] }

# ---- top band, bias devices
rect metal1 1.2 [expr {$yRail-0.3}] 31.0 [expr {$yRail+0.3}]
ptap 5.5 30.5 $yRail
via1 [dict get $xl VSS] $yRail
hm2 $yVBN [dict get $xl VBN] 17.28
hm2 $yRSTB [dict get $xl RSTB] 12.0
hm2 $yVRST [dict get $xl VRST] 12.8
hm2 $yVDDb [dict get $xl VDD] 13.8
via2 12.0 $yRSTB
via2 12.8 $yVRST

# RSTB inverter (rstbb), hold switch MSH, column sink MCS
variable ynb2 [expr {$yTop+5.0}]
variable ypb2 [expr {$yTop+7.4}]
variable xI 15.0
variable xS 17.5
variable xC 21.0
mos MRIn sky130_fd_pr__nfet_01v8 $xI [expr {$ynb2+0.21}] 0.42 0.15 1
mos MRIp sky130_fd_pr__pfet_01v8 $xI [expr {$ypb2+0.42}] 0.84 0.15 0
mos MSH sky130_fd_pr__nfet_01v8 $xS [expr {$ynb2+0.21}] 0.42 0.15 1
mos MCS sky130_fd_pr__nfet_01v8 $xC [expr {$ynb2+2.0}] 4.0 1.0 1
variable ynt2 [expr {$ypb2+1.4}]
rect nwell [expr {$xI-1.6}] [expr {$ypb2-0.7}] [expr {$xI+1.4}] [expr {$ynt2+0.5}]
ntap [expr {$xI-0.7}] [expr {$xI+0.7}] $ynt2
# inverter
strip $xI 0.15 -1 [expr {$yRail}] $ynb2
strip $xI 0.15 -1 [expr {$ypb2+0.84}] $ynt2
sdline $xI 0.15 1 $ynb2 [expr {$ynb2+0.42}] $ynb2 [expr {$ypb2+0.84}]
sdline $xI 0.15 1 $ypb2 [expr {$ypb2+0.84}] $ynb2 [expr {$ypb2+0.84}]
rect metal1 [expr {$xI-0.145}] [expr {$ynb2+0.58}] [expr {$xI+0.145}] [expr {$ypb2-0.205}]
# VDD up to the inverter's well tap
via1 13.8 $yVDDb
rect metal1 13.65 $yVDDb 13.95 [expr {$ynt2+0.15}]
rect metal1 13.65 [expr {$ynt2-0.15}] [expr {$xI+0.6}] [expr {$ynt2+0.15}]
# RSTB in, rstbb out to MSH's gate
variable yRi [expr {$ynb2+1.4}]
variable yRo [expr {$ynb2+0.8}]
vm3 12.0 $yRSTB $yRi
via2 12.0 $yRi
hm2 $yRi 12.0 $xI
via1 $xI $yRi
via1 [expr {$xI+0.52}] $yRo
hm2 $yRo [expr {$xI+0.52}] $xS
rect metal1 [expr {$xS-0.16}] [expr {$ynb2+0.58}] [expr {$xS+0.16}] $yRo
via1 $xS $yRo
# MSH, VBN left and vbh right
via1 [strip $xS 0.15 -1 $yVBN $ynb2] $yVBN
variable yvbh [expr {$ynb2+4.8}]
variable xvs [sdline $xS 0.15 1 $ynb2 [expr {$ynb2+0.42}] $ynb2 $yvbh]
via1 $xvs $yvbh
# MCS, COL down to CBL's top plate
variable xCc [strip $xC 1.0 -1 [expr {$yRail+0.8}] $ynb2]
via1 $xCc [expr {$yRail+0.8}]
via2 $xCc [expr {$yRail+0.8}]
via3 $xCc [expr {$yRail+0.8}]
rect metal4 [expr {$xCc-0.25}] [expr {[cy 4]+10.7}] [expr {$xCc+0.25}] [expr {$yRail+0.8}]
strip $xC 1.0 1 $yRail $ynb2
rect metal1 [expr {$xC-0.16}] [expr {$ynb2+4.16}] [expr {$xC+0.16}] $yvbh
via1 $xC $yvbh
# vbh to CSH
hm2 $yvbh $xvs 30.6
via2 30.6 $yvbh
via3 30.6 $yvbh
rect metal4 30.6 [expr {$yvbh-0.25}] [expr {$xh-8.0}] [expr {$yvbh+0.25}]

# SN bond pad, centred on the top edge
# The pad sits away from every edge, so neighbouring pads are a pitch apart in any floorplan
# (stepped, or mirrored about any edge). It is 4 x 4 um of metal 5 with a 3 x 3 um opening. The
# kit's rules alone allow 2 x 2 um (met5.1 width 1.6 um and met5.4 area 4 um^2 in Magic; the KLayout
# deck checks only pad spacing, grid and angles), so the hybrid bond to the diode tier sets the
# size. A 5 um pad put SN's drawn load over its 2 fF budget, and 4 um gives 1.93 fF extracted.
# Nothing is under it.
rect metal5 [expr {$xp-2.0}] [expr {$ys-2.0}] [expr {$xp+2.0}] [expr {$ys+2.0}]
rect glass [expr {$xp-1.5}] [expr {$ys-1.5}] [expr {$xp+1.5}] [expr {$ys+1.5}]
# stack down to m1 just off the pad's left edge, in a 1.3 um tab
rect metal5 [expr {$xs-0.71}] [expr {$ys-0.8}] [expr {$xp-2.0}] [expr {$ys+0.8}]
via4 $xs $ys
sq metal3 $xs $ys 0.25
sq via3 $xs $ys 0.16
sq metal2 $xs $ys 0.185
sq via2 $xs $ys 0.14
via1 $xs $ys

# follower under the stack, reset pfet left of it in its own well on VRST
variable xF [expr {$xs-0.36}]
mos MSF sky130_fd_pr__nfet_01v8 $xF $yF 1.2 0.8 1
variable xR [expr {$xs-1.51}]
variable yM [expr {$ys+0.6}]
mos MR sky130_fd_pr__pfet_01v8 $xR $yM 0.42 0.15 1
rect metal1 [expr {$xR+0.105}] [expr {$ys-0.15}] $xs [expr {$ys+0.15}]
strip $xR 0.15 1 [expr {$ys-0.15}] [expr {$yM-0.21}]
rect nwell [expr {$xR-1.6}] [expr {$ys+0.1}] [expr {$xR+0.6}] [expr {$ys+1.6}]
ntap [expr {$xR-1.3}] [expr {$xR-0.7}] $yM
rect metal1 [expr {$xR-1.3}] [expr {$yM-0.15}] [expr {$xR-0.105}] [expr {$yM+0.15}]
# VRST to the well tap and source
via1 [expr {$xR-1.0}] $yM
hm2 $yM 12.8 [expr {$xR-1.0}]
via2 12.8 $yM
vm3 12.8 $yVRST $yM
# RSTB to the gate contact above
variable yRg [expr {$yM+1.1}]
rect metal1 [expr {$xR-0.145}] [expr {$yM+0.415}] [expr {$xR+0.145}] $yRg
via1 $xR $yRg
hm2 $yRg 12.0 $xR
via2 12.0 $yRg
vm3 12.0 $yRi $yRg
# follower drain to VDD
# The drain takes the pad side, to keep COL (a moving net) on the far side of the follower.
via1 [strip $xF 0.8 1 $yFs [expr {$yF-0.6}]] $yFs
hm2 $yFs [dict get $xl VDD] [expr {$xF+0.545}]
# source to COL, down to CBL's top plate
variable yC [expr {$yFs-0.6}]
variable xCF [strip $xF 0.8 -1 $yC [expr {$yF-0.6}]]
via1 $xCF $yC
via2 $xCF $yC
via3 $xCF $yC
rect metal4 [expr {$xCF-0.25}] [expr {[cy 4]+10.7}] [expr {$xCF+0.25}] $yC

# ---- ports, in the schematic's order
pin VDD 1 metal2 [expr {[dict get $xl VDD]-0.16}] 0 [expr {[dict get $xl VDD]+0.16}] 0.3
pin VSS 2 metal1 0 0 $W 0.3
pin SN 3 metal5 [expr {$xp-1.5}] [expr {$ys-1.5}] [expr {$xp+1.5}] [expr {$ys+1.5}]
pin VRST 4 metal2 [expr {[dict get $xl VRST]-0.16}] 0 [expr {[dict get $xl VRST]+0.16}] 0.3
pin RSTB 5 metal2 [expr {[dict get $xl RSTB]-0.16}] 0 [expr {[dict get $xl RSTB]+0.16}] 0.3
pin COL 6 metal2 [expr {$xCOL-0.16}] 0 [expr {$xCOL+0.16}] 0.3
pin VBN 7 metal2 [expr {[dict get $xl VBN]-0.16}] 0 [expr {[dict get $xl VBN]+0.16}] 0.3
pin X 8 metal2 [expr {$xX-0.16}] 0 [expr {$xX+0.16}] 0.3
pin CLAMP 9 metal2 [expr {$x1-0.16}] 0 [expr {$x1+0.16}] 0.3
pin VCM 10 metal2 [expr {$xVCM-0.16}] 0 [expr {$xVCM+0.16}] 0.3

select clear
box values 0 0 [i $W] [i $H]
property FIXED_BBOX "0 0 [i $W] [i $H]"
units {*}$units0
snap $snap0
variable here [pwd]
cd $out
writeall force gf_pixel {*}[cellname list children gf_pixel]
cd $here
}

if {$::gf_pixel::alone} { quit -noprompt }
