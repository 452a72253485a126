# gf_channel: the hard macro; every block drawn in this one session
if {![info exists ::gf_outdir]} {
    set ::gf_outdir build/layout/gf_channel
    file mkdir $::gf_outdir
    file delete {*}[glob -nocomplain -directory $::gf_outdir *.mag]
}
foreach cell {gf_core gf_out gf_pixel gf_bias gf_vcm} {
    if {![file exists [file join $::gf_outdir $cell.mag]]} { source layout/$cell.tcl }
}
source layout/wires.tcl

namespace eval ::gfchannel {
namespace import ::wires::*

# pin centre of a placed block
variable origin
proc p {inst cell name} {
    variable origin
    lassign $origin($inst) x y
    ::wires::at $::gf_outdir $cell $name $x $y
}
proc put {cell inst x y} {
    variable origin
    set origin($inst) [list $x $y]
    place $cell $inst $x $y
}

proc build {} {
    variable origin
    load gf_channel -force
    set su [lindex [units] 0]
    set ss [snap]
    units internal
    snap internal

    # ---- floorplan
    # core along the bottom over the pin band; the pixel above its left end, gf_out right of the
    # pixel, gf_vcm and gf_bias over gf_out; a routing band between the rows
    set xc0 12.6
    set yc0 12.0
    set yrow 90.0
    set xp0 6.0
    set xo0 60.4
    lassign $::gf_out_size wo ho
    set wp $::gf_pixel::W
    set hp $::gf_pixel::H
    set ytop [expr {$yrow + $ho}]
    set yup [expr {$ytop + 6.84}]
    set H [expr {$yrow + $hp}]
    lassign $::gf_vcm_size wv hv
    set xb0 [expr {$xo0 + $wv + 4.0}]
    put gf_core xcore $xc0 $yc0
    put gf_pixel xpix $xp0 $yrow
    put gf_out xout $xo0 $yrow
    put gf_vcm xvcm $xo0 $yup
    put gf_bias xbias $xb0 $yup
    lassign $::gf_bias_size wb hb

    # right margin: one metal2 column a net, metal3 (or metal4) into it
    set col {}
    set k 0
    set xm0 [expr {round(($xo0 + $wo + 1.0) * 20) / 20.0}]
    foreach n {VCMI VCM VBP VCP VBN VCN OUTN OUTP PD FTRK FHLD CB1 CB2} {
        dict set col $n [expr {$xm0 + 0.8*$k}]
        incr k
    }
    set W [expr {$xm0 + 0.8*($k-1) + 6.0}]
    proc c {n} "dict get {$col} \$n"

    # ---- X: pixel to gf_acc, short and on its own; no phase line runs beside it
    lassign [p xcore gf_core X] xx yx
    lassign [p xpix gf_pixel X] px py
    v2 $xx $yx; v metal3 $xx $yx 80.2
    h metal3 80.2 $xx $px 0.4
    v2 $px 80.2; v metal2 $px 80.2 [expr {$yrow+0.3}] 0.32

    # ---- VCMI: core, pixel, gf_out, gf_vcm
    lassign [p xcore gf_core VCM] vx vy
    v metal2 $vx $vy 82.4 0.32; v2 $vx 82.4
    h metal3 82.4 $vx [c VCMI] 0.4
    foreach {inst cell} {xpix gf_pixel xout gf_out} {
        lassign [p $inst $cell VCM] x y
        v2 $x 82.4; v metal2 $x 82.4 [expr {$yrow+0.3}] 0.32
    }
    v2 [c VCMI] 82.4
    v metal2 [c VCMI] 82.4 161.4 0.32
    v2 [c VCMI] 161.4
    lassign [p xvcm gf_vcm VCMI] x y
    h metal3 161.4 $x [c VCMI] 0.4; v2 $x 161.4; v metal2 $x 161.4 $y 0.32

    # ---- OTA #1's outputs to their loads (gf_core keeps them apart for the loop benches):
    # over the band on metal3, down the gap left of OTA #1 on metal4
    foreach {o l xd yh} {O1P L1P 95.0 81.3 O1N L1N 96.2 80.5} {
        lassign [p xcore gf_core $o] ox oy
        lassign [p xcore gf_core $l] lx ly
        set xg [expr {$xc0 + $xd}]
        v metal3 $ox $oy $yh
        h metal3 $yh $xg $ox 0.4
        v3 $xg $yh; v metal4 $xg $ly $yh
        h metal4 $ly $xg $lx
        stack $lx $ly 2 4
    }

    # ---- ACCP/ACCN: up from gf_acc's chopper as a pair, metal4 over the band and up the gap
    # between the pixel and gf_out
    set ya [expr {$yc0 + 35.8}]
    set yn [expr {$yc0 + 36.5}]
    set xa [expr {$xc0 + 90.6}]
    set xn [expr {$xc0 + 91.45}]
    v2 $xa $ya; v metal3 $xa $ya 80.2; v3 $xa 80.2
    v2 $xn $yn; v metal3 $xn $yn 80.2; v3 $xn 80.2
    lassign [p xout gf_out ACCP] tpx tpy
    lassign [p xout gf_out ACCN] tnx tny
    set xl [expr {$xo0 - 0.7}]
    v metal4 $xa 80.2 84.5; h metal4 84.5 57.6 $xa; v metal4 57.6 84.5 $tpy; h metal4 $tpy 57.6 $xl
    v metal4 $xn 80.2 85.5; h metal4 85.5 58.5 $xn; v metal4 58.5 85.5 $tny; h metal4 $tny 58.5 $xl
    foreach y [list $tpy $tny] { stack $xl $y 2 4; h metal2 $y $xl [expr {$xo0+0.3}] 0.32 }

    # ---- gf_out's phase pins into the band, out to the right margin
    set ytrk {FTRK 84.0 FHLD 84.8 PD 85.6 CB1 86.4 CB2 87.2}
    foreach {n y} $ytrk {
        lassign [p xout gf_out $n] x yp
        v metal2 $x $y [expr {$yrow+0.3}] 0.32; v2 $x $y
        h metal3 $y $x [c $n] 0.4; v2 [c $n] $y
    }

    # ---- left margin: the core's phases, the pixel's reset and clamp, from the bottom edge
    set lm {PRST 6.0 S1 6.8 S2 7.6 SGN 8.4 ARST 9.2 VRST 10.0 RSTB 10.8 CLAMP 11.6}
    foreach n {PRST S1 S2 SGN ARST} {
        lassign [p xcore gf_core $n] x y
        set xv [dict get $lm $n]
        v metal3 $xv 0.2 $y; v2 $xv $y; h metal2 $y $xv $x 0.32
    }
    # VRST and RSTB jog into their pins, VRST lower, so neither crosses the other
    foreach {n yj} {VRST 87.2 RSTB 88.0} {
        lassign [p xpix gf_pixel $n] x y
        set xv [dict get $lm $n]
        v metal3 $xv 0.2 $yj; v2 $xv $yj; h metal2 $yj $x $xv 0.32; v metal2 $x $yj [expr {$yrow+0.3}] 0.32
    }
    lassign [p xpix gf_pixel CLAMP] x y
    set xv [dict get $lm CLAMP]
    v metal3 $xv 0.2 84.0; v2 $xv 84.0; h metal3 84.0 $xv $x 0.4; v2 $x 84.0; v metal2 $x 84.0 [expr {$yrow+0.3}] 0.32

    # ---- bias: four lines down the right margin between quiet columns (VCM beside them, the
    # outputs past them); they cross the phase lines only at right angles
    lassign [p xbias gf_bias VBN] x y
    set xs [expr {$xb0 + $wb + 0.3}]
    h metal2 $y [expr {$x}] $xs 0.32; v2 $xs $y; v metal3 $xs $y [expr {$y-0.7}]
    h metal3 [expr {$y-0.7}] $xs [c VBN] 0.4; v2 [c VBN] [expr {$y-0.7}]
    set yvbn [expr {$y-0.7}]
    lassign [p xbias gf_bias VCN] x y
    set xs2 [expr {$xs + 0.8}]
    h metal2 $y $x $xs2 0.32; stack $xs2 $y 2 4
    h metal4 $y $xs2 [c VCN] 0.4; stack [c VCN] $y 2 4
    set yvcn $y
    lassign [p xbias gf_bias VCP] x y
    h metal2 $y $x $xs 0.32; v2 $xs $y; v metal3 $xs $y [expr {$y-0.8}]
    h metal3 [expr {$y-0.8}] $xs [c VCP] 0.4; v2 [c VCP] [expr {$y-0.8}]
    set yvcp [expr {$y-0.8}]
    lassign [p xbias gf_bias VBP] x y
    h metal2 $y $x $xs2 0.32; stack $xs2 $y 2 4
    h metal4 $y $xs2 [c VBP] 0.4; stack [c VBP] $y 2 4
    set yvbp $y

    # VBN: core (right edge), gf_out (right edge), the pixel's sink (through the band)
    lassign [p xcore gf_core VBN] x1 y1
    lassign [p xout gf_out VBN] x2 y2
    v metal2 [c VBN] $y1 $yvbn 0.32
    foreach {x y} [list $x1 $y1 $x2 $y2] { v2 $x $y; h metal3 $y $x [c VBN] 0.3; v2 [c VBN] $y }
    lassign [p xpix gf_pixel VBN] x y
    h metal3 88.8 $x [c VBN] 0.4; v2 [c VBN] 88.8; v2 $x 88.8; v metal2 $x 88.8 [expr {$yrow+0.3}] 0.32
    # VCN: core and gf_out (right edges)
    lassign [p xcore gf_core VCN] x1 y1
    lassign [p xout gf_out VCN] x2 y2
    v metal2 [c VCN] $y1 $yvcn 0.32
    foreach {x y} [list $x1 $y1 $x2 $y2] { v2 $x $y; h metal3 $y $x [c VCN] 0.3; v2 [c VCN] $y }
    # VBP, VCP: gf_out's top edge through the upper band; the core's top edge on metal4 just
    # above OTA #1 (its load MIMs' top plates stop 0.5 um lower)
    foreach {n yb yu yt} [list VBP 78.75 159.8 $yvbp VCP 79.45 160.6 $yvcp] {
        lassign [p xcore gf_core $n] x y
        v metal3 $x $y $yb; v3 $x $yb; h metal4 $yb $x [c $n] 0.4; stack [c $n] $yb 2 4
        v metal2 [c $n] $yb $yt 0.32
        lassign [p xout gf_out $n] x y
        v metal2 $x $y $yu 0.32; v2 $x $yu; h metal3 $yu $x [c $n] 0.4; v2 [c $n] $yu
    }

    # ---- outputs: OTA #2 joined to the flip-around in the upper band, then down the margin
    foreach {n o y} {OUTN O2N 158.2 OUTP O2P 159.0} {
        lassign [p xout gf_out $n] x1 y1
        lassign [p xout gf_out $o] x2 y2
        foreach x [list $x1 $x2] yy [list $y1 $y2] { v metal2 $x $yy $y 0.32; v2 $x $y }
        h metal3 $y $x1 [c $n] 0.4; v2 [c $n] $y
        v metal2 [c $n] 0.16 $y 0.32
    }

    # ---- VCM (the host's) to gf_vcm; PD to gf_bias, gf_out and the core
    lassign [p xvcm gf_vcm VCM] x y
    v metal2 $x 162.2 $y 0.32; v2 $x 162.2; h metal3 162.2 $x [c VCM] 0.4; v2 [c VCM] 162.2
    v metal2 [c VCM] 0.16 162.2 0.32
    lassign [p xbias gf_bias PD] x y
    v metal2 $x 163.0 $y 0.32; v2 $x 163.0; h metal3 163.0 $x [c PD] 0.4; v2 [c PD] 163.0
    v metal2 [c PD] 0.16 163.0 0.32
    lassign [p xcore gf_core PD] x y
    v metal2 $x 8.0 $y 0.32; v2 $x 8.0; h metal3 8.0 $x [c PD] 0.4; v2 [c PD] 8.0
    foreach n {FTRK FHLD CB1 CB2} { v metal2 [c $n] 0.16 [dict get $ytrk $n] 0.32 }
    foreach n {CA1 CA2} {
        lassign [p xcore gf_core $n] x y
        v metal2 $x 0.16 $y 0.32
    }

    # ---- supplies: VSS outer and VDD inner, metal4, down both sides and along the bottom; the
    # blocks' metal1 rails reach them through via stacks. No ring crosses the top: the pad sits there.
    # Rings of 2 um: the frame bench draws at most 0.30 mA from VDD (tt, at a switch edge; 81 uA
    # mean), far below what 2 um of metal 4 carries.
    R metal4 0.4 0.4 2.4 [expr {$H-0.4}]
    R metal4 [expr {$W-2.4}] 0.4 [expr {$W-0.4}] [expr {$H-0.4}]
    R metal4 0.4 0.4 [expr {$W-0.4}] 2.4
    R metal4 3.0 3.0 5.0 [expr {$H-0.4}]
    R metal4 [expr {$W-5.0}] 3.0 [expr {$W-3.0}] [expr {$H-0.4}]
    R metal4 3.0 3.0 [expr {$W-3.0}] 5.0
    set gl 1.4
    set gr [expr {$W-1.4}]
    set dl 4.0
    set dr [expr {$W-4.0}]
    # core: VSS rail both ways, VDD rail both ways
    set yv [expr {$yc0 + 0.4}]
    R metal1 $gl [expr {$yv-0.3}] [expr {$xc0+1.0}] [expr {$yv+0.3}]
    R metal1 [expr {$xc0+176.0}] [expr {$yv-0.3}] $gr [expr {$yv+0.3}]
    stack $gl $yv 1 4; stack $gr $yv 1 4
    set yd [expr {$yc0 + 66.2}]
    R metal1 $dl [expr {$yd-0.3}] [expr {$xc0+1.0}] [expr {$yd+0.3}]
    R metal1 [expr {$xc0+176.0}] [expr {$yd-0.3}] $dr [expr {$yd+0.3}]
    stack $dl $yd 1 4; stack $dr $yd 1 4
    # pixel: VSS rail to the left, VDD pin to the left on metal2
    R metal1 $gl $yrow [expr {$xp0+1.0}] [expr {$yrow+0.3}]
    stack $gl [expr {$yrow+0.15}] 1 4
    lassign [p xpix gf_pixel VDD] x y
    v metal2 $x 89.4 [expr {$yrow+0.3}] 0.32; h metal2 89.4 $dl $x 0.32; stack $dl 89.4 2 4
    # gf_out, gf_bias and gf_vcm to the right
    R metal1 [expr {$xo0+$wo-1.0}] [expr {$yrow+0.1}] $gr [expr {$yrow+0.7}]
    stack $gr [expr {$yrow+0.4}] 1 4
    R metal1 [expr {$xo0+$wo-1.0}] [expr {$yrow+66.0}] $dr [expr {$yrow+66.6}]
    stack $dr [expr {$yrow+66.3}] 1 4
    R metal1 [expr {$xb0+$wb-1.0}] [expr {$yup+0.1}] $gr [expr {$yup+0.55}]
    stack $gr [expr {$yup+0.3}] 1 4
    R metal1 [expr {$xb0+$wb-1.0}] [expr {$yup+$hb-0.55}] $dr [expr {$yup+$hb-0.1}]
    stack $dr [expr {$yup+$hb-0.3}] 1 4
    R metal1 [expr {$xo0+$wv-1.0}] [expr {$yup+0.1}] [expr {$xb0+1.0}] [expr {$yup+0.55}]
    R metal1 [expr {$xo0+$wv-1.0}] [expr {$yup+$hv-0.55}] [expr {$xo0+$wv+2.0}] [expr {$yup+$hv-0.1}]
    R metal1 [expr {$xo0+$wv+1.4}] [expr {$yup+$hv-0.55}] [expr {$xo0+$wv+2.0}] [expr {$yup+$hb-0.1}]
    R metal1 [expr {$xo0+$wv+1.4}] [expr {$yup+$hb-0.55}] [expr {$xb0+1.0}] [expr {$yup+$hb-0.1}]

    # ---- ports, in gf_channel's order: supplies on the rings, SN on the pixel's pad, the rest
    # on the bottom edge
    pin VDD 1 metal4 3.0 3.0 5.0 [expr {$H-0.4}] power
    pin VSS 2 metal4 0.4 0.4 2.4 [expr {$H-0.4}] ground
    lassign [pinrect $::gf_outdir gf_pixel SN] x0 y0 x1 y1
    pin SN 3 metal5 [expr {$xp0+$x0}] [expr {$yrow+$y0}] [expr {$xp0+$x1}] [expr {$yrow+$y1}] analog
    set k 4
    foreach {n where} {VRST l VCM r PD r RSTB l CLAMP l ARST l PRST l S1 l S2 l SGN l CA1 c CA2 c
                       CB1 r CB2 r FTRK r FHLD r OUTP r OUTN r} {
        switch $where {
            l { set x [dict get $lm $n]; set layer metal3; set hw 0.2 }
            r { set x [c $n]; set layer metal2; set hw 0.16 }
            c { lassign [p xcore gf_core $n] x y; set layer metal2; set hw 0.16 }
        }
        set use [expr {$n in {VRST VCM OUTP OUTN} ? "analog" : "signal"}]
        pin $n $k $layer [expr {$x-$hw}] 0 [expr {$x+$hw}] 0.6 $use
        incr k
    }

    select clear
    box values 0 0 [i $W] [i $H]
    property FIXED_BBOX "0 0 [i $W] [i $H]"
    set ::gf_channel_size [list $W $H]
    units $su
    snap $ss
}

build
select top cell
set here [pwd]
cd $::gf_outdir
writeall force gf_channel
cd $here
}

if {$::gf_outdir eq "build/layout/gf_channel"} { quit -noprompt }
