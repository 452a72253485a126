# gf_out: gf_fa, OTA #2 and CMFB #2 placed and wired as gf_core places its OTA and CMFB
if {![info exists ::gf_outdir]} {
    set ::gf_outdir build/layout/gf_out
    file mkdir $::gf_outdir
    file delete {*}[glob -nocomplain -directory $::gf_outdir *.mag]
}
foreach leaf {gf_fa gf_ota gf_cmfb} {
    if {![file exists [file join $::gf_outdir $leaf.mag]]} { source layout/$leaf.tcl }
}
source layout/wires.tcl

namespace eval ::gfout {
namespace import ::wires::*

proc build {} {
    set d $::gf_outdir
    load gf_out -force
    set su [lindex [units] 0]
    set ss [snap]
    units internal
    snap internal

    # floorplan: gf_fa left over a routing band; OTA top right, CMFB under it (as in gf_core)
    lassign $::gf_fa_size wf hf
    set yf 8.0
    set ox [expr {$wf + 6.0}]
    set oy 37.6
    set cx [expr {$ox + 25.17}]
    set cy 12.7
    set W [expr {$ox + 79.2}]
    set H 67.56
    set top 66.6
    if {$yf + $hf > $top} { error "gf_fa is too tall for gf_out ($hf um)" }
    place gf_fa xfa 0 $yf
    place gf_ota xota2 $ox $oy
    place gf_cmfb xcmfb2 $cx $cy
    proc fa {n} "::wires::at $d gf_fa \$n 0 $yf"

    # gap columns between gf_fa and the OTA (metal3)
    set g [expr {$wf + 0.9}]

    # OTA #2 inputs from the flip-around's INP/INN, under the OTA on metal2
    foreach {n k yb xo} {INP 0 36.6 37.22 INN 1 35.6 39.22} {
        lassign [fa $n] px py
        set xg [expr {$g + 0.8*$k}]
        set xt [expr {$ox + $xo}]
        h metal2 $py $px $xg; v2 $xg $py; v metal3 $xg $py $yb; v2 $xg $yb
        h metal2 $yb $xg $xt; v2 $xt $yb; v metal3 $xt $yb [expr {$oy+0.3}]; v2 $xt [expr {$oy+0.3}]
    }

    # outputs: gf_fa's OUTP to the CMFB's left input, OUTN round to its right input; both up the gap
    set yo [expr {$cy + 7.6}]
    lassign [fa OUTP] px py
    set xg [expr {$g + 1.6}]
    h metal2 $py $px $xg; v2 $xg $py; v metal3 $xg $yo [expr {$H-0.3}]; v2 $xg $yo
    h metal2 $yo $xg [expr {$cx+0.3}]
    lassign [fa OUTN] px py
    set xg [expr {$g + 2.4}]
    set xr [expr {$cx + 23.53}]
    h metal2 $py $px $xg; v2 $xg $py; v metal3 $xg 33.6 [expr {$H-0.3}]; v2 $xg 33.6
    h metal2 33.6 $xg $xr; v2 $xr 33.6; v metal3 $xr 33.6 $yo; v2 $xr $yo
    h metal2 $yo $xr [expr {$cx+21.8}]

    # CMFB node into the OTA, on from the CMFB's own metal3 riser
    set xc [expr {$cx + 11.05}]
    v metal3 $xc [expr {$cy+16.9}] [expr {$oy+0.3}]; v2 $xc [expr {$oy+0.3}]

    # VBN: CMFB top, OTA bottom, out on the right; VCN: OTA bottom, out on the right
    R metal2 [expr {$cx+10.3}] [expr {$cy+16.9}] [expr {$cx+10.6}] 31.76
    h metal2 31.6 [expr {$cx+10.45}] $W 0.32
    set xb [expr {$ox + 40.22}]
    v2 $xb 31.6; v metal3 $xb 31.6 [expr {$oy+0.3}]; v2 $xb [expr {$oy+0.3}]
    set xn [expr {$ox + 35.22}]
    v2 $xn [expr {$oy+0.3}]; v metal3 $xn [expr {$oy+0.3}] 32.6; v2 $xn 32.6
    h metal2 32.6 $xn $W 0.32

    # VCM: gf_fa's pin and the CMFB's, joined on metal3 in the band under gf_fa
    set xv [expr {$cx + 10.05}]
    lassign [fa VCM] px py
    v metal2 $px $py 4.0 0.32; v2 $px 4.0
    h metal3 4.0 $px $xv; v2 $xv 4.0
    v metal2 $xv 0 [expr {$cy+0.3}] 0.3

    # control pins down to the bottom edge on metal2
    foreach n {FTRK FHLD PD} {
        lassign [fa $n] px py
        v metal2 $px 0 $py 0.32
    }
    foreach dx {9.045 13.055 11.05} { v metal2 [expr {$cx+$dx}] 0 [expr {$cy+0.3}] 0.32 }
    # PD of the CMFB to gf_fa's PD, on metal3 in the band
    lassign [fa PD] xpd py
    v2 $xpd 2.0; h metal3 2.0 $xpd [expr {$cx+11.05}]; v2 [expr {$cx+11.05}] 2.0

    # supplies: VDD along the top and down the right side to the CMFB; VSS along the bottom
    R metal1 0 [expr {$top-0.65}] $W $top
    R metal1 [expr {$W-1.0}] [expr {$cy+16.46}] $W $top
    R metal1 [expr {$cx+22.1}] [expr {$cy+16.46}] $W [expr {$cy+16.9}]
    R metal1 0 0 $W 0.8
    R metal1 0 0 0.8 [expr {$yf+0.3}]
    R metal1 0 [expr {$yf+$hf-0.3}] 0.8 $top
    R metal1 [expr {$ox-1.8}] 0.8 [expr {$ox-1.0}] [expr {$oy+0.65}]
    R metal1 [expr {$ox-1.8}] $oy $ox [expr {$oy+0.65}]
    R metal1 [expr {$cx-1.87}] 0.8 [expr {$cx-1.07}] [expr {$cy+0.44}]
    R metal1 [expr {$cx-1.87}] $cy $cx [expr {$cy+0.44}]

    # ports, in gf_out's order
    pin VDD 1 metal1 0 [expr {$top-0.65}] $W $top
    pin VSS 2 metal1 0 0 $W 0.8
    foreach {n k} {ACCP 3 ACCN 4} {
        lassign [pinrect $d gf_fa $n] x0 y0 x1 y1
        pin $n $k metal2 $x0 [expr {$y0+$yf}] $x1 [expr {$y1+$yf}]
    }
    foreach {n k dx} {OUTP 5 1.6 OUTN 6 2.4} {
        set x [expr {$g+$dx}]
        v2 $x [expr {$H-0.45}]
        pin $n $k metal2 [expr {$x-0.16}] [expr {$H-0.6}] [expr {$x+0.16}] $H
    }
    set k 7
    foreach n {FTRK FHLD VCM PD} {
        if {$n eq "VCM"} { set px $xv } else { lassign [fa $n] px py }
        pin $n $k metal2 [expr {$px-0.16}] 0 [expr {$px+0.16}] 0.6
        incr k
    }
    foreach {n dx} {CB1 9.045 CB2 13.055} {
        set x [expr {$cx+$dx}]
        pin $n $k metal2 [expr {$x-0.16}] 0 [expr {$x+0.16}] 0.6
        incr k
    }
    pin VBN 13 metal2 [expr {$W-0.6}] 31.44 $W 31.76
    pin VBP 14 metal2 [expr {$ox+37.135}] 66.0 [expr {$ox+37.505}] 66.6
    pin VCN 15 metal2 [expr {$W-0.6}] 32.44 $W 32.76
    pin VCP 16 metal2 [expr {$ox+38.935}] 66.0 [expr {$ox+39.305}] 66.6
    pin O2P 17 metal2 [expr {$ox+45.605}] 66.0 [expr {$ox+45.975}] 66.6
    pin O2N 18 metal2 [expr {$ox+30.465}] 66.0 [expr {$ox+30.835}] 66.6
    lassign [fa INP] px py
    pin I2P 19 metal2 [expr {$g-0.5}] [expr {$py-0.16}] $g [expr {$py+0.16}]
    lassign [fa INN] px py
    pin I2N 20 metal2 [expr {$g+0.3}] [expr {$py-0.16}] [expr {$g+0.8}] [expr {$py+0.16}]
    pin CF2 21 metal3 [expr {$xc-0.2}] 34.2 [expr {$xc+0.2}] 35.0

    select clear
    box values 0 0 [i $W] [i $H]
    property FIXED_BBOX "0 0 [i $W] [i $H]"
    set ::gf_out_size [list $W $H]
    units $su
    snap $ss
}

build
select top cell
set here [pwd]
cd $::gf_outdir
writeall force gf_out
cd $here
}

if {$::gf_outdir eq "build/layout/gf_out"} { quit -noprompt }
