# gf_vcm: isolation nfets above the VSS rail, the two decoupling MIMs over them
namespace eval ::gf_vcm {

variable alone [expr {![info exists ::gf_outdir]}]
variable out [expr {$alone ? "build/layout/gf_vcm" : $::gf_outdir}]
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
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    sq via1 $x $y 0.13
}
proc via2 {x y} { sq metal2 $x $y 0.185; sq metal3 $x $y 0.25; sq via2 $x $y 0.14 }
proc via3 {x y} { sq metal3 $x $y 0.25; sq metal4 $x $y 0.25; sq via3 $x $y 0.16 }
proc hm2 {y x0 x1} { rect metal2 [expr {min($x0,$x1)-0.16}] [expr {$y-0.15}] [expr {max($x0,$x1)+0.16}] [expr {$y+0.15}] }
proc vm2 {x y0 y1} { rect metal2 [expr {$x-0.16}] [expr {min($y0,$y1)}] [expr {$x+0.16}] [expr {max($y0,$y1)}] }

# kit device cell at its origin ("h" mirrors it)
proc dev {name gen x y {orient ""} args} {
    variable cache
    set key [list $gen {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [magic::gencell_makecell sky130::$gen {*}$args]
        load gf_vcm
    }
    box values 0 0 0 0
    getcell [dict get $cache $key] {*}$orient child 0 0 parent [i $x] [i $y]
    identify $name
}
# MOS placed by the centre of its diffusion, gate contact on top; the generator shifts the
# diffusion 0.155 um down from a top gate contact, so we undo it
proc mos {name gen x y w l} {
    dev $name $gen $x [expr {$y + 0.155}] "" w $w l $l nf 1 guard 0 topc 1 botc 0
}
proc pin {name idx layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}

load gf_vcm -force
units internal
snap internal

# outline 50.4 x 30 um
variable W 50.4
variable H 30.0

# ---- decoupling MIMs, bottom plates on VSS
# Column 0 is mirrored, so both bottom-plate strips sit on the outer edges and the middle gap
# stays free for the top-plate bridge.
variable c0 12.535
variable c1 37.835
variable cy 18.395
variable mim {w 22.21 l 22.21}
dev CD0 sky130_fd_pr__cap_mim_m3_1 $c0 $cy h {*}$mim
dev CD1 sky130_fd_pr__cap_mim_m3_1 $c1 $cy "" {*}$mim
variable yM3 [expr {$cy - 11.305}]
rect metal3 0.5 $yM3 49.87 [expr {$cy + 11.305}]
rect metal3 0.5 0.05 20.0 $yM3
rect metal3 30.4 0.05 49.87 $yM3

# ---- rails, substrate tap
rect metal1 0 0 $W 0.65
rect psubstratepdiff 0.2 0.15 [expr {$W-0.2}] 0.55
rect locali 0.27 0.24 [expr {$W-0.27}] 0.41
rect psubstratepcontact 0.35 0.24 [expr {$W-0.35}] 0.41
rect viali 0.35 0.24 [expr {$W-0.35}] 0.41
rect metal1 0 [expr {$H-0.65}] $W $H
foreach x {1.5 5.5 9.5 13.5 17.5 32.0 36.0 40.0 44.0 48.0} {
    via1 $x 0.33
    via2 $x 0.33
}

# ---- isolation nfets, drains and sources alternating D S S D D S S D
variable xm [expr {($c0 + $c1) / 2}]
variable yd 3.7
variable xs {}
foreach k {0 1 2 3} {
    set x [expr {$xm + 1.5*($k - 1.5)}]
    lappend xs $x
    mos MISO$k sky130_fd_pr__nfet_01v8_lvt $x $yd 5 0.15
}
variable yS 2.2
variable yD 5.2
variable xVCM 21.5
variable xVCMI 29.0
foreach x $xs side {-1 1 -1 1} {
    via1 [expr {$x + $side*0.22}] $yD
    via1 [expr {$x - $side*0.22}] $yS
}
hm2 $yS $xVCM [expr {[lindex $xs 3] - 0.22}]
hm2 $yD [expr {[lindex $xs 0] - 0.22}] $xVCMI
vm2 $xVCM 0 $yS
vm2 $xVCMI 0 $yD

# gates: one bar on the contacts, up the gap to the VDD rail
variable yg [expr {$yd + 2.5 + 0.16}]
rect metal1 [expr {[lindex $xs 0] - 0.145}] $yg [expr {[lindex $xs 3] + 0.145}] [expr {$yg + 0.23}]
rect metal1 [expr {$xm - 0.15}] $yg [expr {$xm + 0.15}] [expr {$H - 0.3}]

# ---- VCMI up to both top plates
# The metal3 landing sits below the MIMs, 1.8 um from their capm (capm.11 asks 1.34 um).
via2 $xm $yD
via3 $xm $yD
rect metal4 [expr {$xm - 0.25}] [expr {$yD - 0.25}] [expr {$xm + 0.25}] [expr {$cy - 3.0}]
rect metal4 24.0 [expr {$cy - 3.0}] 26.4 [expr {$cy + 3.0}]

# ---- ports, in the schematic's order
pin VDD 1 metal1 0 [expr {$H-0.65}] $W $H
pin VSS 2 metal1 0 0 $W 0.65
pin VCM 3 metal2 [expr {$xVCM-0.16}] 0 [expr {$xVCM+0.16}] 0.3
pin VCMI 4 metal2 [expr {$xVCMI-0.16}] 0 [expr {$xVCMI+0.16}] 0.3

select clear
box values 0 0 [i $W] [i $H]
property FIXED_BBOX "0 0 [i $W] [i $H]"
set ::gf_vcm_size [list $W $H]
units {*}$units0
snap $snap0
variable here [pwd]
cd $out
writeall force gf_vcm {*}[cellname list children gf_vcm]
cd $here
}

if {$::gf_vcm::alone} { quit -noprompt }
