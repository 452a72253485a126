# gf_channel_pair: this macro (A) with its left neighbour (B), stepped at the pixel pitch
set ::gf_outdir build/layout/gf_channel_pair
file mkdir $::gf_outdir
file delete {*}[glob -nocomplain -directory $::gf_outdir *.mag]
source layout/gf_channel.tcl

namespace eval ::gfpair {
namespace import ::wires::*

# An array steps equal macros at the pitch, so every pad keeps its place in its cell. The left
# neighbour is the one to check: its right margin (outputs, bias, phases) runs next to this
# macro's pixel.
proc build {} {
    lassign $::gf_channel_size W H
    load gf_channel_pair -force
    set su [lindex [units] 0]
    set ss [snap]
    units internal
    snap internal

    place gf_channel xb 0 0
    place gf_channel xa $W 0

    # one VSS: both tap the substrate; VSS rings joined on metal4, VDD rings on metal5
    R metal4 [expr {$W-0.4}] 0.4 [expr {$W+0.4}] 2.4
    foreach x [list [expr {$W-4.0}] [expr {$W+4.0}]] { v4 $x 4.0 }
    R metal5 [expr {$W-4.71}] 3.2 [expr {$W+4.71}] 4.8

    # ports: A's, then B's, each on its macro's own pin shapes
    set k 1
    pin VDD $k metal4 3.0 3.0 5.0 [expr {$H-0.4}] power; incr k
    pin VSS $k metal4 0.4 0.4 2.4 [expr {$H-0.4}] ground; incr k
    set d $::gf_outdir
    foreach {inst x0 sfx} [list xa $W A xb 0 B] {
        foreach n {SN VRST VCM PD RSTB CLAMP ARST PRST S1 S2 SGN CA1 CA2 CB1 CB2 FTRK FHLD OUTP OUTN} {
            lassign [pinrect $d gf_channel $n] a b c e layer
            pin ${n}_$sfx $k $layer [expr {$x0+$a}] $b [expr {$x0+$c}] $e [expr {$n in {SN VRST VCM OUTP OUTN} ? "analog" : "signal"}]
            incr k
        }
    }

    select clear
    box values 0 0 [i [expr {2*$W}]] [i $H]
    property FIXED_BBOX "0 0 [i [expr {2*$W}]] [i $H]"
    units $su
    snap $ss
}

build
select top cell
set here [pwd]
cd $::gf_outdir
writeall force gf_channel_pair
cd $here
}

quit -noprompt
