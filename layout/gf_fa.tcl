# gf_fa: Ch array in a dummy ring on the left, TG rows and their inverters on the right
namespace eval ::gf_fa {

variable alone [expr {![info exists ::gf_outdir]}]
variable out [expr {$alone ? "build/layout/gf_fa" : $::gf_outdir}]
file mkdir $out
if {$alone} { file delete {*}[glob -nocomplain -directory $out *.mag] }
variable units0 [units]
variable snap0 [snap]
variable cache {}

# um to internal units (5 nm)
proc i {v} { expr {int(round($v * 200.0))} }
proc R {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0,$x1)}]] [i [expr {min($y0,$y1)}]] [i [expr {max($x0,$x1)}]] [i [expr {max($y0,$y1)}]]
    paint $layer
}
proc sq {layer x y hx hy} { R $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
proc V1 {x y} { sq m1 $x $y 0.13 0.16; sq m2 $x $y 0.16 0.13; sq via1 $x $y 0.13 0.13 }
proc V2 {x y} { sq m2 $x $y 0.185 0.14; sq m3 $x $y 0.17 0.17; sq via2 $x $y 0.14 0.14 }
proc V3 {x y} { sq m3 $x $y 0.19 0.16; sq m4 $x $y 0.17 0.17; sq via3 $x $y 0.16 0.16 }
# m2 track, m3 riser
proc track {y x0 x1} { R m2 [expr {min($x0,$x1)-0.25}] [expr {$y-0.16}] [expr {max($x0,$x1)+0.25}] [expr {$y+0.16}] }
proc riser {x y0 y1} { R m3 [expr {$x-0.17}] [expr {min($y0,$y1)-0.17}] [expr {$x+0.17}] [expr {max($y0,$y1)+0.17}] }
proc tap {kind x0 x1 y} {
    R ${kind}sd $x0 [expr {$y-0.25}] $x1 [expr {$y+0.25}]
    R li $x0 [expr {$y-0.165}] $x1 [expr {$y+0.165}]
    R ${kind}sc [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    R mcon [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    R m1 $x0 [expr {$y-0.4}] $x1 [expr {$y+0.4}]
}
proc pin {name idx layer x0 y0 x1 y1} {
    R $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $idx
}

proc mkcell {gen args} {
    variable cache
    set key [list $gen {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [magic::gencell_makecell sky130::$gen {*}$args]
        load gf_fa
    }
    return [dict get $cache $key]
}
proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [i $x] [i $y]
    identify $name
}
# MOS, nf 1, placed by the diffusion edge that faces its row's middle (n: top, p: bottom).
# The generator shifts the diffusion 0.155 um (nfet) or 0.18 um (pfet) away from a one-sided
# gate contact, so we undo it. With tc 1 the gate contact is on top.
proc mos {name gen w l tc x edge} {
    set isp [string match *pfet* $gen]
    set off [expr {($isp ? 0.18 : 0.155) * ($tc ? -1 : 1)}]
    set g0 [expr {$isp ? 0.205 : 0.16}]
    set yb [expr {$isp ? $edge : $edge - $w}]
    set cell [mkcell sky130_fd_pr__$gen w $w l $l nf 1 topc $tc botc [expr {1 - $tc}] guard 0]
    place $cell $name $x [expr {$yb - $off + $w / 2.0}]
    set yt [expr {$yb + $w}]
    if {$tc} {
        set pad [list [expr {$yt + $g0}] [expr {$yt + $g0 + 0.23}]]
    } else {
        set pad [list [expr {$yb - $g0 - 0.23}] [expr {$yb - $g0}]]
    }
    return [dict create yb $yb yt $yt pad $pad ph [expr {max($l / 2.0 - 0.02, 0.145)}] sd [expr {$l / 2.0 + 0.145}]]
}

# outline
variable W 61.7
variable H 42.5

# Ch array: columns D P N N P D, rows D, five units, D.
# The P and N columns face each other with their bottom-plate strips (7.15 um, for met3.3d's
# 0.4 um between wide plates), and the two N columns with their plain sides (7.2 um, m3 merged,
# top plates bridged). The ring keeps capm.11's 1.34 um between its metal3 and the active MIMs.
variable cx {3.8 11.7 18.85 26.05 33.2 41.1}
variable cy {3.65 10.05 15.75 21.45 27.15 32.85 39.25}
variable ck {D P N N P D}
# strip side: -1 left (mirrored cell), +1 right
variable cm {-1 1 -1 1 -1 1}
proc xc {c} { variable cx; lindex $cx $c }
proc yc {r} { variable cy; lindex $cy $r }
# Ch plates and VCM up into the switch block
variable xINN 45.1
variable xINP 45.1
variable xVCM 46.3

# TG rows: middle channel (one m2 track a net, the P side's above VCM, the N side's mirrored
# below it), gate channels above and below, body tie under them
variable ty {OUTP 36.05 ACCP 35.55 hp 35.05 INN 34.55 VCM 34.05 INP 33.55 hn 33.05 ACCN 32.55 OUTN 32.05}
variable gy {tbx 39.2 hb 39.7 tb 40.2 pb 40.7 tdx 29.9 hd 29.4 td 28.9 pdd 28.4}
proc ty {net} { variable ty; dict get $ty $net }
proc gy {net} { variable gy; dict get $gy $net }
variable yPb 36.45
variable yNt 31.7
variable ySt 27.6
# name {left right} n-gate p-gate nW pW, the P half first and the N half mirrored
variable tgs {
    MTP   {ACCP hp}   tdx tbx 1    2
    MHP   {hp OUTP}   hd  hb  1    2
    MPKP  {OUTP VCM}  pdd pb  0.42 1
    MPKIN {VCM INN}   pdd pb  0.42 1
    MUP   {INN OUTP}  td  tb  1    2
    MUN   {OUTN INP}  td  tb  1    2
    MPKIP {INP VCM}   pdd pb  0.42 1
    MPKN  {VCM OUTN}  pdd pb  0.42 1
    MHN   {OUTN hn}   hd  hb  1    2
    MTN   {hn ACCN}   tdx tbx 1    2
}
variable tx0 47.2
variable tpitch 1.3
# The p-gate lines climb through the gap on the axis between the halves, so that they cross
# both sides' tracks alike. They reach it along jog tracks over the inverters.
variable gap 3.35
variable pa {tb -0.96 tbx -0.32 hb 0.32 pb 0.96}
variable yj {tb 26.2 hb 26.2 tbx 26.7 pb 26.7}

# inverter rows: n row under the jogs, p row below it, their own VDD tap
variable yINt 25.0
variable yIPb 21.11
variable yNd 25.5
variable yPd 20.66
variable yVt 19.9
variable it {a 23.75 b 23.25 c 22.75}
# FTRK's chain left of the axis gap, the rest right of it
# name gate out L x input-track link-track
variable inv {
    MDTRA FTRK tb  0.15 47.45 c a
    MDTRB tb   td  0.15 48.95 a b
    MDTRC td   tbx 0.5  50.45 b a
    MDTRD tbx  tdx 0.5  52.05 a {}
    MDHLA FHLD hb  0.15 55.5  c a
    MDHLB hb   hd  0.15 57.0  a {}
    MDPDA PD   pb  0.15 58.7  c a
    MDPDB pb   pdd 0.15 60.2  a {}
}

proc build {} {
    variable W
    variable H
    variable cx
    variable cy
    variable ck
    variable cm
    variable xINN
    variable xINP
    variable xVCM
    variable yPb
    variable yNt
    variable ySt
    variable tgs
    variable tx0
    variable tpitch
    variable gap
    variable pa
    variable yj
    variable yINt
    variable yIPb
    variable yNd
    variable yPd
    variable yVt
    variable it
    variable inv

    # ---- Ch array
    set cu [mkcell sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
    set np 0
    set nn 0
    foreach x $cx k $ck m $cm c {0 1 2 3 4 5} {
        foreach y $cy r {0 1 2 3 4 5 6} {
            set kind [expr {$r == 0 || $r == 6 ? "D" : $k}]
            switch $kind {
                P { set nm CHP$np; incr np }
                N { set nm CHN$nn; incr nn }
                D { set nm CD_${c}_$r }
            }
            place $cu $nm $x $y [expr {$m < 0 ? "h" : ""}]
            if {$kind eq "D"} {
                # top plate to its own strip
                R m4 [expr {$x + $m*1.45}] [expr {$y-1.0}] [expr {$x + $m*2.9}] [expr {$y+1.0}]
            }
        }
    }

    # bottom plates: P columns, the N pair as one
    set y0 [expr {[yc 1] - 2.625}]
    set y1 [expr {[yc 5] + 2.625}]
    R m3 [expr {[xc 1]-3.355}] $y0 [expr {[xc 1]+3.355}] $y1
    R m3 [expr {[xc 4]-3.355}] $y0 [expr {[xc 4]+3.355}] $y1
    R m3 [expr {[xc 2]-3.355}] $y0 [expr {[xc 3]+3.355}] $y1
    # dummy ring plates, to VSS between the bottom row's MIMs
    foreach r {0 6} {
        R m3 [expr {[xc 0]-3.355}] [expr {[yc $r]-2.625}] [expr {[xc 5]+3.355}] [expr {[yc $r]+2.625}]
    }
    foreach c {0 5} {
        R m3 [expr {[xc $c]-3.355}] [expr {[yc 0]-2.625}] [expr {[xc $c]+3.355}] [expr {[yc 6]+2.625}]
    }
    foreach c {0 1 3 4} {
        set a [expr {[xc $c] + ([lindex $cm $c] > 0 ? 1.695 : 3.155)}]
        set b [expr {[xc [expr {$c+1}]] - ([lindex $cm [expr {$c+1}]] > 0 ? 3.155 : 1.695)}]
        set x [expr {($a + $b) / 2.0}]
        V2 $x 1.3
        R m2 [expr {$x-0.2}] 0.25 [expr {$x+0.2}] 1.44
        V1 $x 0.4
    }

    # top plates: columns bridged, N pair bridged across on every row
    foreach c {1 2 3 4} {
        set x [xc $c]
        set m [lindex $cm $c]
        for {set r 1} {$r < 5} {incr r} {
            R m4 [expr {$x - $m*2.5}] [expr {[yc $r]+2.0}] [expr {$x + $m*1.0}] [expr {[yc [expr {$r+1}]]-2.0}]
        }
    }
    for {set r 1} {$r <= 5} {incr r} {
        R m4 [expr {[xc 2]+2.5}] [expr {[yc $r]-1.0}] [expr {[xc 3]-2.5}] [expr {[yc $r]+1.0}]
    }
    # INN along the top gap, INP along the bottom gap, both from the first P column out to the
    # switch block, so each line passes the other side's columns alike
    set yINN [expr {([yc 5] + [yc 6]) / 2.0}]
    set yINP [expr {([yc 0] + [yc 1]) / 2.0}]
    set xl [expr {[xc 1] - 0.73}]
    R m4 [expr {$xl-0.5}] [expr {$yINN-0.25}] [expr {$xINN+0.17}] [expr {$yINN+0.25}]
    R m4 [expr {$xl-0.5}] [expr {$yINP-0.25}] [expr {$xINP+0.17}] [expr {$yINP+0.25}]
    foreach c {1 4} {
        set x [expr {[xc $c] - [lindex $cm $c]*0.73}]
        R m4 [expr {$x-0.5}] [expr {[yc 5]+2.0}] [expr {$x+0.5}] $yINN
    }
    foreach c {2 3} {
        set x [expr {[xc $c] - [lindex $cm $c]*0.73}]
        R m4 [expr {$x-0.5}] $yINP [expr {$x+0.5}] [expr {[yc 1]-2.0}]
    }

    # ---- rails
    R m1 0 0 $W 0.8
    tap p 0.4 [expr {$W-0.4}] 0.4
    R m1 0 [expr {$H-0.8}] $W $H
    R nwell 46.4 35.85 $W $H
    tap n 46.7 [expr {$W-0.3}] [expr {$H-0.45}]

    # ---- TGs
    set at {}
    set gx {}
    set k 0
    foreach {nm nets gn gp wn wp} $tgs {
        set x [expr {$tx0 + $k*$tpitch + ($k >= 5 ? $gap - $tpitch : 0)}]
        set p [mos ${nm}p pfet_01v8_lvt $wp 0.35 1 $x $yPb]
        set n [mos ${nm}n nfet_01v8_lvt $wn 0.15 0 $x $yNt]
        foreach net $nets s {-1 1} {
            R m1 [expr {$x + $s*0.105}] [expr {$yNt-0.1}] [expr {$x + $s*0.435}] [expr {$yPb+0.1}]
            set xs [expr {$x + $s*0.27}]
            V1 $xs [ty $net]
            dict lappend at $net $xs
        }
        set y [gy $gp]
        set ph [dict get $p ph]
        R m1 [expr {$x-$ph}] [expr {[lindex [dict get $p pad] 1]-0.05}] [expr {$x+$ph}] [expr {$y+0.19}]
        V1 $x $y
        dict lappend gx $gp $x
        set y [gy $gn]
        set ph [dict get $n ph]
        R m1 [expr {$x-$ph}] [expr {$y-0.19}] [expr {$x+$ph}] [expr {[lindex [dict get $n pad] 0]+0.05}]
        V1 $x $y
        dict lappend gx $gn $x
        if {$k == 4} { set xm [expr {$x + $gap / 2.0}] }
        incr k
    }
    # body tie, down the block's left side to the VSS rail
    tap p 44.5 [expr {$W-0.2}] $ySt
    R m1 44.5 0 45.0 $ySt

    # ---- inverters
    R nwell 46.7 19.2 $W 22.6
    tap n 47.0 [expr {$W-0.4}] $yVt
    R m1 47.0 [expr {$yVt-0.4}] [expr {$W-0.1}] [expr {$yVt+0.4}]
    set ox {}
    foreach {nm g o l x ti to} $inv {
        set n [mos ${nm}n nfet_01v8 0.42 $l 0 $x $yINt]
        set p [mos ${nm}p pfet_01v8 0.84 $l 1 $x $yIPb]
        set sd [dict get $n sd]
        set xs [expr {$x - $sd}]
        set xd [expr {$x + $sd}]
        # gate join
        R m1 [expr {$x-0.145}] [lindex [dict get $p pad] 0] [expr {$x+0.145}] [lindex [dict get $n pad] 1]
        # sources to the taps, drains to the output line
        R m1 [expr {$xs-0.115}] [expr {$yINt-0.05}] [expr {$xs+0.115}] [expr {$ySt-0.4}]
        R m1 [expr {$xs-0.115}] [expr {$yVt+0.4}] [expr {$xs+0.115}] [expr {$yIPb+0.05}]
        R m1 [expr {$xd-0.115}] [expr {$yINt-0.05}] [expr {$xd+0.115}] [expr {$yNd+0.16}]
        R m1 [expr {$xd-0.115}] [expr {$yPd-0.16}] [expr {$xd+0.115}] [expr {$yIPb+0.05}]
        foreach y [list $yNd $yPd] { V1 $xd $y; V2 $xd $y }
        V1 $x [dict get $it $ti]
        dict set ox $o $xd
        if {$to ne ""} { V2 $xd [dict get $it $to] }
    }
    # chain links: output line to the next gate
    foreach {nm g o l x ti to} $inv {
        if {[dict exists $ox $g]} { track [dict get $it $ti] [dict get $ox $g] $x }
    }
    # FTRK, FHLD, PD up from the bottom edge
    set xpin {}
    foreach {nm g o l x ti to} $inv {
        if {$g in {FTRK FHLD PD}} {
            set xi [expr {$x - 0.65}]
            R m2 [expr {$xi-0.16}] 0 [expr {$xi+0.16}] [expr {[dict get $it c]+0.16}]
            track [dict get $it c] $xi $x
            dict set xpin $g $xi
        }
    }
    # output lines: n-gate nets up to their channel, p-gate nets along a jog to the axis gap
    dict for {net xd} $ox {
        if {[dict exists $pa $net]} {
            set y [dict get $yj $net]
            set xa [expr {$xm + [dict get $pa $net]}]
            riser $xd $yPd $y
            V2 $xd $y
            track $y $xd $xa
            V2 $xa $y
            riser $xa $y [gy $net]
            V2 $xa [gy $net]
            dict lappend gx $net $xa
        } else {
            riser $xd $yPd [gy $net]
            V2 $xd [gy $net]
            dict lappend gx $net $xd
        }
    }
    dict for {net xs} $gx {
        track [gy $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    # VDD down the right edge to the inverter tap
    set x [expr {$W-0.35}]
    riser $x $yVt [expr {$H-0.4}]
    foreach y [list $yVt [expr {$H-0.4}]] { V1 $x $y; V2 $x $y }

    # ---- middle channel
    # INN and INP down from metal4, bottom plates up from the P and N columns
    V3 $xINN $yINN
    riser $xINN $yINN [ty INN]
    V2 $xINN [ty INN]
    V3 $xINP $yINP
    riser $xINP $yINP [ty INP]
    V2 $xINP [ty INP]
    foreach c {1 4} s {1 -1} { V2 [expr {[xc $c] + $s*2.25}] [ty hp] }
    foreach c {2 3} s {-1 1} { V2 [expr {[xc $c] + $s*2.25}] [ty hn] }
    dict lappend at INN $xINN $W
    dict lappend at INP $xINP $W
    dict lappend at hp [expr {[xc 1] + 2.25}]
    dict lappend at hn [expr {[xc 2] - 2.25}]
    dict lappend at ACCP 0
    dict lappend at ACCN 0
    dict lappend at OUTP $W
    dict lappend at OUTN $W
    # hp and ACCP cross the axis gap too, as hn and ACCN do
    dict lappend at hp [expr {$xm + $gap / 2.0}]
    dict lappend at ACCP [expr {$xm + $gap / 2.0}]
    # VCM from the bottom edge
    riser $xVCM 0.35 [ty VCM]
    V2 $xVCM [ty VCM]
    V2 $xVCM 0.35
    dict lappend at VCM $xVCM
    dict for {net xs} $at {
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        R m2 [expr {$a == 0 ? 0 : $a-0.25}] [expr {[ty $net]-0.16}] [expr {$b >= $W ? $W : $b+0.25}] [expr {[ty $net]+0.16}]
    }
    foreach net {hp hn} {
        box values [i 45.2] [i [ty $net]] [i 45.2] [i [ty $net]]
        label $net c m2
    }

    # ---- ports, in the schematic's order
    pin VDD 1 m1 0 [expr {$H-0.8}] $W $H
    pin VSS 2 m1 0 0 $W 0.2
    pin ACCP 3 m2 0 [expr {[ty ACCP]-0.16}] 0.6 [expr {[ty ACCP]+0.16}]
    pin ACCN 4 m2 0 [expr {[ty ACCN]-0.16}] 0.6 [expr {[ty ACCN]+0.16}]
    set k 5
    foreach net {INP INN OUTP OUTN} {
        pin $net $k m2 [expr {$W-0.6}] [expr {[ty $net]-0.16}] $W [expr {[ty $net]+0.16}]
        incr k
    }
    foreach net {FTRK FHLD VCM PD} {
        set x [expr {$net eq "VCM" ? $xVCM : [dict get $xpin $net]}]
        pin $net $k m2 [expr {$x-0.16}] 0 [expr {$x+0.16}] 0.6
        incr k
    }

    select clear
    box values 0 0 [i $W] [i $H]
    property FIXED_BBOX "0 0 [i $W] [i $H]"
}

load gf_fa -force
units internal
snap internal
build
set ::gf_fa_size [list $W $H]
units {*}$units0
snap $snap0
variable here [pwd]
cd $out
writeall force gf_fa {*}[cellname list children gf_fa]
cd $here
}

if {$::gf_fa::alone} { quit -noprompt }
