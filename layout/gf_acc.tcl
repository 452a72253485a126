# gf_acc: switch rows over a common-centroid Cs/Cf MIM block.

namespace eval ::gfacc {
variable cache {}

# um to internal units (5 nm)
proc i {v} { return [expr {int(round($v * 200.0))}] }

proc R {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] \
        [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

# vias, centred
proc V1 {x y} {
    R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    R m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    R m3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    R m4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc mkcell {gen args} {
    variable cache
    set key [list $gen {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [magic::gencell_makecell sky130::$gen {*}$args]
        load gf_acc
    }
    return [dict get $cache $key]
}

proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [i $x] [i $y]
    } else {
        getcell $cell $orient child 0 0 parent [i $x] [i $y]
    }
    identify $name
}

# MOS, guard 0, nf 1, placed by a diffusion edge (n: top, p: bottom);
# offsets are the kit generator's (a kit update shows in DRC and LVS)
proc mos {name gen w l tc x edge} {
    set isp [string match *pfet* $gen]
    set off [expr {($isp ? 0.18 : 0.155) * ($tc ? -1 : 1)}]
    set g0 [expr {$isp ? 0.205 : 0.16}]
    if {$isp} {
        set yb $edge
    } else {
        set yb [expr {$edge - $w}]
    }
    set y0 [expr {$yb - $off + $w / 2.0}]
    set cell [mkcell $gen w $w l $l topc $tc botc [expr {1 - $tc}] guard 0]
    place $cell $name $x $y0
    set yt [expr {$yb + $w}]
    if {$tc} {
        set pad [list [expr {$yt + $g0}] [expr {$yt + $g0 + 0.23}]]
    } else {
        set pad [list [expr {$yb - $g0 - 0.23}] [expr {$yb - $g0}]]
    }
    set ph [expr {max($l / 2.0 - 0.02, 0.145)}]
    return [dict create yb $yb yt $yt pad $pad ph $ph sd [expr {$l / 2.0 + 0.145}]]
}

# greedy left-edge track assignment: {net x0 x1} -> net track
proc pack {ivs} {
    set res {}
    set ends {}
    foreach iv [lsort -real -index 1 $ivs] {
        lassign $iv n a b
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 0.6 > $a} { incr t }
        if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
        dict set res $n $t
    }
    return $res
}

proc span {pts} {
    return [list [expr {[tcl::mathfunc::min {*}$pts] - 0.25}] [expr {[tcl::mathfunc::max {*}$pts] + 0.25}]]
}

proc track {y x0 x1} { R m2 $x0 [expr {$y-0.16}] $x1 [expr {$y+0.16}] }

proc pin {name idx layer x0 y0 x1 y1} {
    R $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}

proc build {} {
    load gf_acc -force
    set su [lindex [units] 0]
    set ss [snap]
    units internal
    snap internal
    box values 0 0 0 0
    set nf sky130_fd_pr__nfet_01v8
    set pf sky130_fd_pr__pfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set pl sky130_fd_pr__pfet_01v8_lvt

    # ---- drivers: name gate {p: left right} {n: left right} pw nw l m3-line offset
    set drv {
        DARA ARST  {VDD arb}       {VSS arb}       0.84 0.42 0.15 -0.3
        DARB arb   {ard VDD}       {ard VSS}       0.84 0.42 0.15  0.3
        DSGA SGN   {VDD sgb}       {VSS sgb}       0.84 0.42 0.15 -0.3
        DSGB sgb   {sgd VDD}       {sgd VSS}       0.84 0.42 0.15  0.3
        GN0a S2    {t0b VDD}       {t0b mgn0_m}    0.84 0.84 0.15  0.3
        GN0b sgb   {VDD t0b}       {mgn0_m VSS}    0.84 0.84 0.15  {}
        DG0  t0b   {t0d VDD}       {t0d VSS}       0.84 0.42 0.15  0.3
        GN1a S2    {t1b VDD}       {t1b mgn1_m}    0.84 0.84 0.15  0.3
        GN1b sgd   {VDD t1b}       {mgn1_m VSS}    0.84 0.84 0.15  {}
        DG1  t1b   {t1d VDD}       {t1d VSS}       0.84 0.42 0.15  0.3
        DS1A S1    {VDD s1b}       {VSS s1b}       0.84 0.42 0.15 -0.3
        DS1B s1b   {s1d VDD}       {s1d VSS}       0.84 0.42 0.15  0.3
        DS1C s1d   {VDD s1e}       {VSS s1e}       0.42 0.42 2.5   0.6
        DS1D s1e   {s1f VDD}       {s1f VSS}       0.42 0.42 2.5   0.6
        NS1a s1d   {VDD mns1_m}    {VSS s1bx}      0.84 0.84 0.15  {}
        NS1b s1f   {mns1_m s1bx}   {s1bx VSS}      0.84 0.84 0.15 -0.65
        DS1E s1bx  {s1dx VDD}      {s1dx VSS}      1.68 0.84 0.15  0.3
        DPRA PRST  {VDD prb}       {VSS prb}       0.84 0.42 0.15  0.3
        DPRB prb   {prd VDD}       {prd VSS}       0.84 0.42 0.15  0.3
    }
    # schematic names of each driver column's devices
    set dnames {
        DARA {MDARAp MDARAn} DARB {MDARBp MDARBn} DSGA {MDSGAp MDSGAn} DSGB {MDSGBp MDSGBn}
        GN0a {MGN0pa MGN0na} GN0b {MGN0pb MGN0nb} DG0 {MDG0p MDG0n}
        GN1a {MGN1pa MGN1na} GN1b {MGN1pb MGN1nb} DG1 {MDG1p MDG1n}
        DS1A {MDS1Ap MDS1An} DS1B {MDS1Bp MDS1Bn} DS1C {MDS1Cp MDS1Cn} DS1D {MDS1Dp MDS1Dn}
        NS1a {MNS1Ap MNS1An} NS1b {MNS1Bp MNS1Bn} DS1E {MDS1Ep MDS1En}
        DPRA {MDPRAp MDPRAn} DPRB {MDPRBp MDPRBn}
    }
    # The outer channels have no track left beside the plate-reset drivers, so the drain that
    # each of them needs only locally lands on metal2 between its row and the channel.
    set land {DPRA N DPRB P}
    # ---- TGs: name {left right} n-gate p-gate nW pW
    set tgl {
        S1A  {X pa}        s1dx s1bx 1 2
        PRA  {pa VCM}      prd  prb  3.5 1.5
        S1B  {VCM pb}      s1d  s1b  1 2
        PRB  {pb VCM}      prd  prb  3.5 1.5
        CO1P {OOUTP ACCP}  sgd  sgb  2 4
        CO0P {OOUTN ACCP}  sgb  sgd  2 4
        CI1P {OINN SUMP}   sgd  sgb  2 4
        CI0P {OINP SUMP}   sgb  sgd  2 4
        RSP  {ACCP SUMP}   ard  arb  2 4
        S21B {SUMP pb}     t1d  t1b  1 2
        S20A {SUMP pa}     t0d  t0b  1 2
        S21A {pa SUMN}     t1d  t1b  1 2
        S20B {pb SUMN}     t0d  t0b  1 2
        RSN  {SUMN ACCN}   ard  arb  2 4
        CI0N {SUMN OINN}   sgb  sgd  2 4
        CI1N {SUMN OINP}   sgd  sgb  2 4
        CO0N {ACCN OOUTP}  sgb  sgd  2 4
        CO1N {ACCN OOUTN}  sgd  sgb  2 4
    }

    # ---- x plan
    set x 1.3
    set hwp 0
    set dx {}
    foreach {nm g p n pw nw l m3} $drv {
        set hw [expr {$l / 2.0 + 0.29}]
        if {$hwp > 0} { set x [expr {$x + $hwp + $hw + 0.57}] }
        dict set dx $nm $x
        set hwp $hw
    }
    set xVCMl [expr {$x + 1.1}]
    set xXl [expr {$x + 2.0}]
    set x [expr {$x + 3.4}]
    set tx {}
    foreach {nm nets gn gp wn wp} $tgl {
        if {$nm eq "S21A"} {
            set xax [expr {$x - 1.7 + 2.2}]
            set x [expr {$xax + 2.2}]
        }
        dict set tx $nm $x
        set x [expr {$x + 1.7}]
    }
    set xsh [expr {$x - 1.7 + 1.2}]
    set PX 8.7
    set PY 6.6
    set W [expr {max($xax + 4 * $PX + 3.355 + 1.1, $xsh + 3.0)}]
    set W [expr {ceil($W * 10) / 10.0}]

    # ---- y plan
    set yConv 35.0
    set yBus0 35.8
    set yS 43.6
    set nN 8
    set nP 8
    set yNg0 44.6
    # bottom-plate buses at 0.7 um, top-plate buses (m4 drops) at 1.1 um
    proc yB {k} "return \[expr {$yBus0 + (\$k < 4 ? 0.7 * \$k : 2.1 + 1.1 * (\$k - 3))}\]"
    set yNt [expr {$yNg0 + 0.5 * ($nN - 1) + 0.16 + 2.39 + 0.15}]
    set nM 10
    set yPb [expr {$yNt + 1.5 + 0.5 * ($nM - 1)}]
    set yPg0 [expr {$yPb + 4.435 + 0.45}]
    set yLp [expr {$yPb + 2.0}]
    set yLn [expr {$yNt - 1.6}]
    set H [expr {$yPg0 + 0.5 * ($nP - 1) + 0.16 + 0.45 + 0.8}]
    set H [expr {ceil($H * 10) / 10.0}]
    proc yM {k} "return \[expr {$yNt + 0.75 + 0.5 * \$k}\]"
    # middle channel: Cs plates, shield, feedback pair, summing pair, OTA pairs
    set mt {pb 0 pa 1 VSSa 2 ACCP 3 ACCN 3 SUMP 4 SUMN 4 X 5 OINP 5 VCM 6 OINN 6 VSSb 7 OOUTN 8 OOUTP 9}

    # ---- rails, straps, taps
    R m1 0 0 $W 0.8
    R m1 0 [expr {$yS - 0.4}] $W [expr {$yS + 0.4}]
    R m1 0 0 0.8 [expr {$yS + 0.4}]
    R m1 [expr {$W - 0.8}] 0 $W [expr {$yS + 0.4}]
    R m1 0 [expr {$H - 0.8}] $W $H
    foreach {y d c} [list 0.4 psd psc $yS psd psc [expr {$H - 0.45}] nsd nsc] {
        R $d 1.0 [expr {$y - 0.25}] [expr {$W - 1.0}] [expr {$y + 0.25}]
        R li 1.0 [expr {$y - 0.165}] [expr {$W - 1.0}] [expr {$y + 0.165}]
        R $c 1.2 [expr {$y - 0.085}] [expr {$W - 1.2}] [expr {$y + 0.085}]
        R mcon 1.2 [expr {$y - 0.085}] [expr {$W - 1.2}] [expr {$y + 0.085}]
    }
    R nwell 0.4 [expr {$yPb - 0.6}] [expr {$W - 0.4}] $H
    pin VDD 1 m1 0 [expr {$H - 0.8}] $W $H
    # VSS label below the ring's vias, so that it keeps the full width
    pin VSS 2 m1 0 0 $W 0.2

    # ---- points on the three channels: net -> x list
    set Pp {}
    set Np {}
    set Mp {}
    set m3lines {}
    set stubs {}

    # drivers: p row (gate contact below), n row (gate contact above)
    foreach {nm g p n pw nw l m3} $drv {
        set x [dict get $dx $nm]
        lassign [dict get $dnames $nm] pn nn
        set pg [mos $pn $pf $pw $l 0 $x $yPb]
        set ng [mos $nn $nf $nw $l 1 $x $yNt]
        set sd [dict get $pg sd]
        # gate join in the middle channel
        R m1 [expr {$x - 0.145}] [expr {$yNt + 0.16}] [expr {$x + 0.145}] [expr {$yPb - 0.205}]
        dict lappend Mp $g $x
        set side [expr {[dict exists $land $nm] ? [dict get $land $nm] : ""}]
        foreach net $p s {-1 1} {
            set xs [expr {$x + $s * $sd}]
            if {$net eq "VDD"} {
                R m1 [expr {$xs - 0.115}] [dict get $pg yt] [expr {$xs + 0.115}] [expr {$H - 0.2}]
            } elseif {$side eq "P"} {
                R m1 [expr {$xs - 0.115}] [expr {[dict get $pg yt] - 0.05}] [expr {$xs + 0.115}] [expr {$yLp + 0.19}]
                V1 $xs $yLp
                set xland $xs
            } else {
                dict lappend Pp $net $xs
                lappend stubs [list P $net $xs [dict get $pg yt] 0.115]
            }
        }
        foreach net $n s {-1 1} {
            set xs [expr {$x + $s * $sd}]
            if {$net eq "VSS"} {
                R m1 [expr {$xs - 0.115}] $yS [expr {$xs + 0.115}] [dict get $ng yb]
            } elseif {$side eq "N"} {
                R m1 [expr {$xs - 0.115}] [expr {$yLn - 0.19}] [expr {$xs + 0.115}] [expr {[dict get $ng yb] + 0.05}]
                V1 $xs $yLn
                set xland $xs
            } else {
                dict lappend Np $net $xs
                lappend stubs [list N $net $xs [dict get $ng yb] 0.115]
            }
        }
        if {$m3 ne ""} {
            set out [expr {[lindex $p 0] eq "VDD" ? [lindex $p 1] : [lindex $p 0]}]
            if {$nm eq "NS1b"} { set out s1bx }
            set xl [expr {$x + $m3}]
            lappend m3lines [list $out $xl]
            if {$side ne "P"} { dict lappend Pp $out $xl }
            if {$side ne "N"} { dict lappend Np $out $xl }
            if {$side ne ""} {
                set yl [expr {$side eq "P" ? $yLp : $yLn}]
                R m2 [expr {min($xland, $xl) - 0.185}] [expr {$yl - 0.14}] [expr {max($xland, $xl) + 0.185}] [expr {$yl + 0.14}]
            }
        }
    }
    # driver inputs from the pins (left edge) and from the output lines
    foreach pn {ARST SGN S2 S1 PRST} { dict lappend Mp $pn 0.0 }
    foreach ln $m3lines {
        lassign $ln net xl
        if {[dict exists $Mp $net]} { dict lappend Mp $net $xl }
    }

    # TGs
    foreach {nm nets gn gp wn wp} $tgl {
        set x [dict get $tx $nm]
        set pg [mos M${nm}p $pl $wp 0.35 1 $x $yPb]
        # An nfet over 2 um grows up into the middle channel, which holds only metal2 over it.
        set ng [mos M${nm}n $nl $wn 0.15 0 $x [expr {$yNt + max(0.0, $wn - 2.0)}]]
        foreach net $nets s {-1 1} {
            set x0 [expr {$x + $s * 0.105}]
            set x1 [expr {$x + $s * 0.435}]
            R m1 [expr {min($x0, $x1)}] [expr {$yNt - 0.1}] [expr {max($x0, $x1)}] [expr {$yPb + 0.1}]
            V1 [expr {$x + $s * 0.27}] [yM [dict get $mt $net]]
        }
        dict lappend Pp $gp $x
        dict lappend Np $gn $x
        lappend stubs [list PG $gp $x [lindex [dict get $pg pad] 1] [dict get $pg ph]]
        lappend stubs [list NG $gn $x [lindex [dict get $ng pad] 0] [dict get $ng ph]]
    }

    # ---- outer channels
    set ivs {}
    dict for {net pts} $Pp { lappend ivs [list $net {*}[span $pts]] }
    set Pt [pack $ivs]
    set ivs {}
    dict for {net pts} $Np { lappend ivs [list $net {*}[span $pts]] }
    set Nt [pack $ivs]
    if {[llength [lsort -unique [dict values $Pt]]] > $nP || [llength [lsort -unique [dict values $Nt]]] > $nN} {
        error "gf_acc: outer channel tracks exceed the plan"
    }
    dict for {net t} $Pt {
        lassign [span [dict get $Pp $net]] a b
        track [expr {$yPg0 + 0.5 * $t}] $a $b
    }
    dict for {net t} $Nt {
        lassign [span [dict get $Np $net]] a b
        track [expr {$yNg0 + 0.5 * ($nN - 1 - $t)}] $a $b
    }
    foreach st $stubs {
        lassign $st kind net xs ye hw
        if {$kind in {P PG}} {
            set y [expr {$yPg0 + 0.5 * [dict get $Pt $net]}]
            R m1 [expr {$xs - $hw}] [expr {$ye - 0.05}] [expr {$xs + $hw}] [expr {$y + 0.19}]
        } else {
            set y [expr {$yNg0 + 0.5 * ($nN - 1 - [dict get $Nt $net])}]
            R m1 [expr {$xs - $hw}] [expr {$y - 0.19}] [expr {$xs + $hw}] [expr {$ye + 0.05}]
        }
        V1 $xs $y
    }
    # A VSS line on the strap under prd shields the summing-node buses below, since prd takes
    # the N channel's lowest track (0.2 fF into SUMN unshielded).
    lassign [span [dict get $Np prd]] a b
    track $yS $a $b
    V1 [expr {$a + 0.2}] $yS
    V1 [expr {$b - 0.2}] $yS

    # ---- middle channel: driver inputs (packed), analog nets (fixed)
    set ivs {}
    dict for {net pts} $Mp { lappend ivs [list $net {*}[span $pts]] }
    set Mt [pack $ivs]
    if {[llength [lsort -unique [dict values $Mt]]] > $nM} {
        error "gf_acc: middle channel tracks exceed the plan"
    }
    dict for {net pts} $Mp {
        lassign [span $pts] a b
        if {$net in {ARST SGN S2 S1 PRST}} { set a 0 }
        track [yM [dict get $Mt $net]] $a $b
    }
    foreach {nm g p n pw nw l m3} $drv {
        V1 [dict get $dx $nm] [yM [dict get $Mt $g]]
    }
    # output lines: P track, N track and, where an input, the middle track
    foreach ln $m3lines {
        lassign $ln net xl
        set yp [expr {[dict exists $Pt $net] ? $yPg0 + 0.5 * [dict get $Pt $net] : $yLp}]
        set yn [expr {[dict exists $Nt $net] ? $yNg0 + 0.5 * ($nN - 1 - [dict get $Nt $net]) : $yLn}]
        R m3 [expr {$xl - 0.17}] [expr {$yn - 0.17}] [expr {$xl + 0.17}] [expr {$yp + 0.17}]
        V2 $xl $yp
        V2 $xl $yn
        if {[dict exists $Mt $net]} { V2 $xl [yM [dict get $Mt $net]] }
    }

    # analog tracks
    set t $tx
    proc lc {x} { return [expr {$x - 0.27}] }
    proc rc {x} { return [expr {$x + 0.27}] }
    set an [list \
        pb    [rc [dict get $t S1B]] [lc [dict get $t S20B]] \
        pa    [rc [dict get $t S1A]] [lc [dict get $t S21A]] \
        ACCP  [rc [dict get $t CO1P]] [expr {$xax - 1.0}] \
        ACCN  [expr {$xax + 1.0}] [lc [dict get $t CO1N]] \
        SUMP  [rc [dict get $t CI1P]] [expr {$xax - 1.65}] \
        SUMN  [expr {$xax + 1.65}] [lc [dict get $t CI1N]] \
        X     $xXl [lc [dict get $t S1A]] \
        VCM   $xVCMl [rc [dict get $t PRB]] \
        OINP  [lc [dict get $t CI0P]] $W \
        OINN  [lc [dict get $t CI1P]] $W \
        VSSa  [expr {[dict get $t CO1P] - 0.6}] [expr {$xsh + 0.3}] \
        VSSb  [expr {[dict get $t CO1P] - 0.6}] [expr {$xsh + 0.3}] \
        OOUTN [lc [dict get $t CO0P]] $W \
        OOUTP [lc [dict get $t CO1P]] $W]
    foreach {net a b} $an {
        set y [yM [dict get $mt $net]]
        if {$b >= $W} { track $y [expr {$a - 0.25}] $W } else { track $y [expr {$a - 0.25}] [expr {$b + 0.25}] }
    }

    # X and VCM up to the top edge. X jogs left along the edge, under VCM's riser, to 28.8 um,
    # where gf_core and the macro above it expect the X pin.
    set xXpin 28.8
    set y [yM [dict get $mt X]]
    R m3 [expr {$xXl - 0.17}] [expr {$y - 0.17}] [expr {$xXl + 0.17}] [expr {$H - 0.13}]
    V2 $xXl $y
    V2 $xXl [expr {$H - 0.3}]
    R m2 [expr {$xXpin - 0.2}] [expr {$H - 0.6}] [expr {$xXl + 0.2}] $H
    pin X 3 m2 [expr {$xXpin - 0.2}] [expr {$H - 0.6}] [expr {$xXpin + 0.2}] $H
    set y [yM [dict get $mt VCM]]
    R m3 [expr {$xVCMl - 0.17}] [expr {$y - 0.17}] [expr {$xVCMl + 0.17}] $H
    V2 $xVCMl $y
    pin VCM 4 m3 [expr {$xVCMl - 0.17}] [expr {$H - 0.6}] [expr {$xVCMl + 0.17}] $H
    # shields to VSS
    set y6 [yM [dict get $mt VSSb]]
    R m3 [expr {$xsh - 0.17}] [expr {$yS - 0.17}] [expr {$xsh + 0.17}] [expr {$y6 + 0.17}]
    V2 $xsh $y6
    V2 $xsh [yM [dict get $mt VSSa]]
    V2 $xsh $yS
    R m2 [expr {$xsh - 0.2}] [expr {$yS - 0.16}] [expr {$xsh + 0.75}] [expr {$yS + 0.16}]
    V1 [expr {$xsh + 0.5}] $yS

    # ---- MIM block: 7 x 3 common centroid (A = Cs, P = CfP, N = CfN, D = dummy), dummy ring
    set pat {
        {P N P A N P N}
        {D D A A A D D}
        {N P N A P N P}
    }
    set cu [mkcell sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
    set yc0 [expr {2.0 + 2.625}]
    proc xc {c} "return \[expr {$xax + (\$c - 3) * $PX}\]"
    proc yc {r} "return \[expr {$yc0 + (\$r + 1) * $PY}\]"
    set kind {}
    for {set r -1} {$r <= 3} {incr r} {
        for {set c -1} {$c <= 7} {incr c} {
            if {$r < 0 || $r > 2 || $c < 0 || $c > 6} {
                set k D
            } else {
                set k [lindex $pat $r $c]
            }
            set m [expr {$c >= 4 ? -1 : 1}]
            set x [xc $c]
            set y [yc $r]
            set nm [expr {$k eq "D" ? "CD_${c}_$r" : "C${k}_${c}_$r"}]
            # right half mirrored
            place $cu $nm $x $y [expr {$m < 0 ? "h" : ""}]
            dict set kind $c,$r $k
            if {$k eq "D"} {
                # top plate to its own bottom plate
                R m4 [expr {$x + $m * 1.45}] [expr {$y - 1.0}] [expr {$x + $m * 2.9}] [expr {$y + 1.0}]
            }
        }
    }
    proc isd {kind c r} {
        if {![dict exists $kind $c,$r]} { return 0 }
        return [expr {[dict get $kind $c,$r] eq "D"}]
    }
    # dummy plates joined: ring and inner dummies
    for {set r -1} {$r <= 3} {incr r} {
        for {set c -1} {$c <= 7} {incr c} {
            if {![isd $kind $c $r]} continue
            set x [xc $c]
            set y [yc $r]
            if {[isd $kind [expr {$c + 1}] $r]} {
                R m3 [expr {$x + 3.3}] [expr {$y - 1.0}] [expr {$x + $PX - 3.3}] [expr {$y + 1.0}]
            }
            if {($c == -1 || $c == 7) && [isd $kind $c [expr {$r + 1}]]} {
                R m3 [expr {$x - 1.0}] [expr {$y + 2.6}] [expr {$x + 1.0}] [expr {$y + $PY - 2.6}]
            }
            if {$r == -1} {
                # to the bottom rail
                R m3 [expr {$x - 0.5}] 1.03 [expr {$x + 0.5}] [expr {$y - 2.6}]
                V2 $x 1.2
                R m2 [expr {$x - 0.2}] 0.25 [expr {$x + 0.2}] 1.37
                V1 $x 0.4
            }
        }
    }
    # Cs column: plates merged, bottom plates also to the Cs units beside it
    set x [xc 3]
    for {set r 0} {$r < 2} {incr r} {
        set y [yc $r]
        R m4 [expr {$x - 2.5}] [expr {$y + 2.2}] [expr {$x + 1.0}] [expr {$y + $PY - 2.2}]
        R m3 [expr {$x - 2.5}] [expr {$y + 2.6}] [expr {$x + 2.5}] [expr {$y + $PY - 2.6}]
    }
    set y [yc 1]
    R m3 [expr {[xc 2] + 3.3}] [expr {$y - 1.0}] [expr {[xc 4] - 3.3}] [expr {$y + 1.0}]

    # channel lines: {channel-left-column layer slot col row net}; tops in m4,
    # bottoms in m2 (m3 must stay 1.34 um off capm); a line nearer its column
    # serves a higher row, so no stub crosses a line of another net
    set lines {
        -1 m4 0 0 2 SUMN   -1 m4 1 0 0 SUMP
         0 m4 0 1 2 SUMP    0 m4 1 1 0 SUMN   0 m2 2 0 2 ACCN   0 m2 1 0 0 ACCP
         1 m4 0 2 2 SUMN    1 m4 1 2 1 pa     1 m4 2 2 0 SUMP   1 m2 2 1 2 ACCP   1 m2 1 1 0 ACCN
         2 m4 0 3 1 pa      2 m2 2 2 2 ACCN   2 m2 1 2 1 pb     2 m2 0 2 0 ACCP
         3 m2 3 4 2 ACCP   3 m2 2 4 1 pb     3 m2 1 4 0 ACCN
         4 m4 0 4 2 SUMP    4 m4 1 4 1 pa     4 m4 2 4 0 SUMN   4 m2 2 5 2 ACCN   4 m2 1 5 0 ACCP
         5 m4 0 5 2 SUMN    5 m4 1 5 0 SUMP   5 m2 2 6 2 ACCP   5 m2 1 6 0 ACCN
         6 m4 0 6 2 SUMP    6 m4 1 6 0 SUMN
    }
    set busy {ACCP 0 ACCN 1 VSS 2 pb 3 pa 4 VSS2 5 SUMP 6 SUMN 7}
    set drops {}
    foreach {ch ly s c r net} $lines {
        set xl [xc $ch]
        set xr [xc [expr {$ch + 1}]]
        set y [yc $r]
        set xu [xc $c]
        if {$ch == 3} {
            set xs [expr {($xl + $xr) / 2.0 - 0.975 + 0.65 * $s}]
        } elseif {$ch < 3} {
            set P [expr {$xr - 2.96}]
            set xs [expr {$ly eq "m4" ? $P - 0.55 - 0.65 * $s : $P - 0.875 - 0.65 * $s}]
        } else {
            set P [expr {$xl + 2.96}]
            set xs [expr {$ly eq "m4" ? $P + 0.55 + 0.65 * $s : $P + 0.875 + 0.65 * $s}]
        }
        set yb [yB [dict get $busy $net]]
        if {$ly eq "m4"} {
            set e [expr {$xu < $xs ? $xu + 2.96 : $xu - 2.96}]
            R m4 [expr {min($e, $xs) - 0.15}] [expr {$y - 0.3}] [expr {max($e, $xs) + 0.15}] [expr {$y + 0.3}]
            R m4 [expr {$xs - 0.15}] [expr {$y - 0.3}] [expr {$xs + 0.15}] [expr {$yb + 0.52}]
            V3 $xs [expr {$yb + 0.35}]
            R m3 [expr {$xs - 0.2}] [expr {$yb - 0.17}] [expr {$xs + 0.2}] [expr {$yb + 0.54}]
            V2 $xs $yb
        } else {
            set e [expr {$xu < $xs ? $xu + 2.04 : $xu - 2.04}]
            V2 $e $y
            R m2 [expr {min($e, $xs) - 0.15}] [expr {$y - 0.16}] [expr {max($e, $xs) + 0.15}] [expr {$y + 0.16}]
            R m2 [expr {$xs - 0.15}] [expr {$y - 0.16}] [expr {$xs + 0.15}] [expr {$yConv + 0.17}]
            V2 $xs $yConv
            R m3 [expr {$xs - 0.17}] [expr {$yConv - 0.17}] [expr {$xs + 0.17}] [expr {$yb + 0.17}]
            V2 $xs $yb
        }
        dict lappend drops $net $xs
    }
    # buses; the pins of ACCP and ACCN at the right edge
    set vx [dict create SUMP [expr {$xax - 1.65}] ACCP [expr {$xax - 1.0}] pa [expr {$xax - 0.35}] \
                pb [expr {$xax + 0.35}] ACCN [expr {$xax + 1.0}] SUMN [expr {$xax + 1.65}]]
    dict for {net k} $busy {
        set yb [yB $k]
        if {$net in {VSS VSS2}} {
            track $yb [expr {[xc -1] - 0.5}] [expr {[xc 7] + 0.5}]
            continue
        }
        set pts [dict get $drops $net]
        lappend pts [dict get $vx $net]
        lassign [span $pts] a b
        if {$net in {ACCP ACCN}} { set b $W }
        track $yb $a $b
    }
    pin ACCP 5 m2 [expr {$W - 0.6}] [expr {$yBus0 - 0.16}] $W [expr {$yBus0 + 0.16}]
    pin ACCN 6 m2 [expr {$W - 0.6}] [expr {$yBus0 + 0.54}] $W [expr {$yBus0 + 0.86}]
    # VSS buses to the ring
    foreach c {-1 7} {
        set x [xc $c]
        set y [yc 3]
        R m3 [expr {$x - 0.5}] [expr {$y + 2.6}] [expr {$x + 0.5}] [expr {[yB 5] + 0.17}]
        V2 $x [yB 2]
        V2 $x [yB 5]
    }
    # bus to the switch rows, one line each at the axis
    dict for {net xv} $vx {
        set yb [yB [dict get $busy $net]]
        set ym [yM [dict get $mt $net]]
        R m3 [expr {$xv - 0.17}] [expr {$yb - 0.17}] [expr {$xv + 0.17}] [expr {$ym + 0.17}]
        V2 $xv $yb
        V2 $xv $ym
        if {$net in {pa pb SUMP SUMN}} {
            set xq [expr {$xv < $xax ? $xv - 0.5 : $xv + 0.5}]
            box values [i $xq] [i $ym] [i $xq] [i $ym]
            label $net c m2
        }
    }

    # ---- ports
    foreach {net idx} {OINP 7 OINN 8 OOUTP 9 OOUTN 10} {
        set y [yM [dict get $mt $net]]
        pin $net $idx m2 [expr {$W - 0.6}] [expr {$y - 0.16}] $W [expr {$y + 0.16}]
    }
    foreach {net idx} {S1 11 S2 12 SGN 13 ARST 14 PRST 15} {
        set y [yM [dict get $Mt $net]]
        pin $net $idx m2 0 [expr {$y - 0.16}] 0.6 [expr {$y + 0.16}]
    }
    select clear
    box values 0 0 [i $W] [i $H]
    property FIXED_BBOX "0 0 [i $W] [i $H]"
    units $su
    snap $ss
    return [list $W $H]
}
}

set gf_acc_size [::gfacc::build]
if {[info exists ::gf_outdir]} {
    set here [pwd]
    cd $::gf_outdir
    writeall force gf_acc {*}[cellname list children gf_acc]
    cd $here
} else {
    file mkdir build/layout/gf_acc
    cd build/layout/gf_acc
    writeall force gf_acc {*}[cellname list children gf_acc]
    puts "gf_acc: [lindex $gf_acc_size 0] x [lindex $gf_acc_size 1] um"
    quit -noprompt
}
