# gf_core: gf_acc, OTA #1 and CMFB #1 placed and wired; the leaves are drawn in this session.
if {![info exists ::gf_outdir]} {
    set ::gf_outdir build/layout/gf_core
    file mkdir $::gf_outdir
    file delete {*}[glob -nocomplain -directory $::gf_outdir *.mag]
}
foreach leaf {gf_acc gf_ota gf_cmfb} {
    if {![file exists [file join $::gf_outdir $leaf.mag]]} { source layout/$leaf.tcl }
}

namespace eval ::gfcore {

proc i {v} { return [expr {int(round($v * 200.0))}] }
proc R {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] \
        [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}
# m2 horizontal, m3 vertical, via2 (pads as in the leaves)
proc H {y x0 x1} { R m2 [expr {min($x0,$x1)-0.185}] [expr {$y-0.16}] [expr {max($x0,$x1)+0.185}] [expr {$y+0.16}] }
proc Hm3 {y x0 x1} { R m3 [expr {min($x0,$x1)-0.2}] [expr {$y-0.2}] [expr {max($x0,$x1)+0.2}] [expr {$y+0.2}] }
proc V {x y0 y1} { R m3 [expr {$x-0.2}] [expr {min($y0,$y1)-0.17}] [expr {$x+0.2}] [expr {max($y0,$y1)+0.17}] }
proc V2 {x y} {
    R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    R m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# route: m2 at y0 from x0 to x, m3 to y1, m2 at y1 to x1
proc hvh {x0 y0 x y1 x1} { H $y0 $x0 $x; V2 $x $y0; V $x $y0 $y1; V2 $x $y1; H $y1 $x $x1 }
proc pin {name idx layer x0 y0 x1 y1} {
    R $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
    identify $name
}

proc build {} {
    load gf_core -force
    set su [lindex [units] 0]
    set ss [snap]
    units internal
    snap internal

    # floorplan: accumulator left; OTA top right; CMFB under the OTA, its VCMFB pin under the OTA's
    set ox 97.3
    set oy 37.6
    set cx 122.47
    set cy 12.7
    set W 176.5
    set xa [lindex $::gf_acc_size 0]
    place gf_acc xacc 0 0
    place gf_ota xota1 $ox $oy
    place gf_cmfb xcmfb1 $cx $cy

    # OTA inputs: gf_acc's chopper outputs, m3 down the gap, m2 under the OTA
    hvh $xa 54.05 92.2 36.6 [expr {$ox+37.22}]
    hvh $xa 54.55 93.0 35.6 [expr {$ox+39.22}]
    foreach x [list [expr {$ox+37.22}] [expr {$ox+39.22}]] y {36.6 35.6} {
        V2 $x $y; V $x $y [expr {$oy+0.3}]; V2 $x [expr {$oy+0.3}]
    }
    # OTA loads: gf_acc's output chopper and the CMFB's sense inputs; L1N over the CMFB, since
    # no metal3 may pass within 1.34 um of its MIMs (capm.11)
    set yo [expr {$cy+7.6}]
    hvh $xa 56.05 93.8 $yo [expr {$cx+0.3}]
    hvh $xa 55.55 94.6 33.6 146.0
    V2 146.0 33.6; V 146.0 33.6 $yo; V2 146.0 $yo; H $yo 146.0 [expr {$cx+21.8}]
    # CMFB node into the OTA, on from the CMFB's own metal3 riser
    set xf [expr {$cx+11.05}]
    V $xf [expr {$cy+16.9}] [expr {$oy+0.3}]; V2 $xf [expr {$oy+0.3}]
    # VBN: CMFB top, OTA bottom, out on the right; VCN: OTA bottom, out on the right
    R m2 [expr {$cx+10.3}] [expr {$cy+16.9}] [expr {$cx+10.6}] 31.76
    H 31.6 [expr {$cx+10.45}] $W
    set xb [expr {$ox+40.22}]
    V2 $xb 31.6; V $xb 31.6 [expr {$oy+0.3}]; V2 $xb [expr {$oy+0.3}]
    set xn [expr {$ox+35.22}]
    V2 $xn [expr {$oy+0.3}]; V $xn [expr {$oy+0.3}] 32.6; V2 $xn 32.6; H 32.6 $xn $W
    # VCM: gf_acc's top pin over the cell, down the gap, under the CMFB (metal3 2 um clear of
    # its MIMs), up into its pin on metal2
    R m2 27.7 66.6 28.1 67.56
    R m3 30.33 66.0 30.67 67.56
    H 67.4 27.9 95.4
    V2 30.5 67.39
    V2 95.4 67.39; V 95.4 67.39 10.7
    set xv [expr {$cx+10.05}]
    Hm3 10.7 95.4 $xv; V2 $xv 10.7
    R m2 [expr {$xv-0.15}] 10.7 [expr {$xv+0.15}] [expr {$cy+0.3}]
    # CMFB clocks and PD down to the bottom edge, metal2
    foreach d {9.045 13.055 11.05} {
        set x [expr {$cx+$d}]
        R m2 [expr {$x-0.16}] 0 [expr {$x+0.16}] [expr {$cy+0.3}]
    }

    # supplies: VDD along the top and down the right side to the CMFB; VSS along the bottom,
    # up to the OTA's rail left of it and to the CMFB's rail left of it
    R m1 85.3 65.95 $ox 66.6
    R m1 [expr {$ox+76.44}] 65.95 $W 66.6
    R m1 [expr {$W-1.0}] [expr {$cy+16.46}] $W 66.6
    R m1 [expr {$cx+22.1}] [expr {$cy+16.46}] $W [expr {$cy+16.9}]
    R m1 85.3 0 $W 0.8
    R m1 95.5 0.8 96.3 [expr {$oy+0.65}]
    R m1 95.5 $oy $ox [expr {$oy+0.65}]
    R m1 120.6 0.8 121.4 [expr {$cy+0.44}]
    R m1 120.6 $cy $cx [expr {$cy+0.44}]

    # ports, in gf_core's order
    pin VDD 1 m1 85.3 65.95 $ox 66.6
    pin VSS 2 m1 85.3 0 $W 0.8
    pin X 3 m2 28.6 66.0 29.0 66.6
    pin VCM 4 m2 27.7 66.6 28.1 67.56
    pin ACCP 5 m2 84.7 35.64 86.0 35.96
    pin ACCN 6 m2 84.7 36.34 86.0 36.66
    set k 7
    foreach {net y} {S1 53.05 S2 52.55 SGN 52.05 ARST 51.55 PRST 53.55} {
        pin $net $k m2 0 [expr {$y-0.16}] 0.6 [expr {$y+0.16}]
        incr k
    }
    foreach {net d} {CA1 9.045 CA2 13.055 PD 11.05} {
        set x [expr {$cx+$d}]
        pin $net $k m2 [expr {$x-0.16}] 0 [expr {$x+0.16}] 0.6
        incr k
    }
    pin VBN 15 m2 [expr {$W-0.6}] 31.44 $W 31.76
    pin VBP 16 m2 [expr {$ox+37.135}] 66.0 [expr {$ox+37.505}] 66.6
    pin VCN 17 m2 [expr {$W-0.6}] 32.44 $W 32.76
    pin VCP 18 m2 [expr {$ox+38.935}] 66.0 [expr {$ox+39.305}] 66.6
    pin O1P 19 m2 [expr {$ox+45.605}] 66.0 [expr {$ox+45.975}] 66.6
    pin O1N 20 m2 [expr {$ox+30.465}] 66.0 [expr {$ox+30.835}] 66.6
    pin L1P 21 m2 100.0 [expr {$yo-0.16}] 101.0 [expr {$yo+0.16}]
    pin L1N 22 m2 100.0 33.44 101.0 33.76
    pin I1P 23 m2 100.0 36.44 101.0 36.76
    pin I1N 24 m2 100.0 35.44 101.0 35.76
    pin CF1 25 m3 [expr {$xf-0.2}] 34.2 [expr {$xf+0.2}] 35.0

    select clear
    box values 0 0 [i $W] [i 67.56]
    property FIXED_BBOX "0 0 [i $W] [i 67.56]"
    units $su
    snap $ss
}

build
select top cell
set here [pwd]
cd $::gf_outdir
writeall force gf_core
cd $here
}

if {$::gf_outdir eq "build/layout/gf_core"} { quit -noprompt }
