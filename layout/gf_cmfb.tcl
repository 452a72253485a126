# gf_cmfb: switched-capacitor CMFB, P half left of the axis, N half mirrored right
namespace eval ::gf_cmfb {

variable alone [expr {![info exists ::gf_outdir]}]
variable out [expr {$alone ? "build/layout/gf_cmfb" : $::gf_outdir}]
variable units0 [units]
file mkdir $out
if {$alone} { file delete {*}[glob -nocomplain -directory $out *.mag] }
units microns
load gf_cmfb -force
select top cell

# outline (um); X0 is the axis
variable W 22.10
variable H 16.90
variable X0 [expr {$W / 2}]

proc mx {x} { variable W; expr {$W - $x} }
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc sq {layer x y r} {
    rect $layer [expr {$x-$r}] [expr {$y-$r}] [expr {$x+$r}] [expr {$y+$r}]
}
proc via1 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
proc via2 {x y} { sq metal2 $x $y 0.185; sq metal3 $x $y 0.165; sq via2 $x $y 0.14 }
proc via3 {x y} { sq metal3 $x $y 0.19; sq metal4 $x $y 0.165; sq via3 $x $y 0.16 }
# m2 track
proc track {x1 x2 y} {
    rect metal2 [expr {min($x1,$x2)-0.185}] [expr {$y-0.185}] [expr {max($x1,$x2)+0.185}] [expr {$y+0.185}]
}
# generator device centred at (cx, cy), flipped left-right on request
proc dev {inst gen cx cy flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    select cell $inst
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2-$x1)/2}] [expr {$cy - ($y2-$y1)/2}]
    select clear
}
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# rows: ring bottoms 0.2 above the VSS edge, ring tops 0.2 below the VDD edge
variable yN84 1.335
variable yN42 1.125
variable yP168 [expr {$H - 1.78}]
variable yP84 [expr {$H - 1.36}]
# m2 tracks
variable yVCM 3.00
variable yC2 3.60
variable yC1 4.20
variable yRBP 4.80
variable yRBN 5.70
variable yVFB 6.45
variable yRA 7.00
variable yOUT 7.60
variable yOCC 10.50
variable yC1B 11.80
variable yC2B 12.40
variable yVBN 13.00

# TG columns at the lvt pfet ring pitch, inverters and PD on the axis
variable xc {}
foreach d {9.025 7.245 5.465 3.685} { lappend xc [expr {$X0 - $d}] }
lassign $xc x1 x2 x3 x4
variable xMI1 [expr {$X0 - 2.005}]
variable xMI2 [expr {$X0 + 2.005}]

# ring side contacts off where rings are shared (contact grids would clash)
variable n84 {w 0.84 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100 glc 0 grc 0}
variable p168 {w 1.68 l 0.35 nf 1 guard 1 topc 0 botc 1 viagt 80}
variable n42 {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100}
variable p84 {w 0.84 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 80 glc 0 grc 0}

# TGs: col1 S2A, col2 S1A, col3 S1B, col4 S2B
foreach x $xc tg {MS2A MS1A MS1B MS2B} {
    dev ${tg}PN sky130_fd_pr__nfet_01v8_lvt $x $yN84 0 {*}$n84
    dev ${tg}PP sky130_fd_pr__pfet_01v8_lvt $x $yP168 0 {*}$p168
    dev ${tg}NN sky130_fd_pr__nfet_01v8_lvt [mx $x] $yN84 0 {*}$n84
    dev ${tg}NP sky130_fd_pr__pfet_01v8_lvt [mx $x] $yP168 0 {*}$p168
}
dev MI1N sky130_fd_pr__nfet_01v8 $xMI1 $yN42 0 {*}$n42
dev MI1P sky130_fd_pr__pfet_01v8 $xMI1 $yP84 0 {*}$p84
dev MI2N sky130_fd_pr__nfet_01v8 $xMI2 $yN42 0 {*}$n42
dev MI2P sky130_fd_pr__pfet_01v8 $xMI2 $yP84 0 {*}$p84
dev MPD sky130_fd_pr__nfet_01v8 $X0 $yN42 0 w 0.42 l 1 nf 1 guard 1 topc 1 botc 0 viagb 100

# caps: bottom-plate strips on the outer edges, top plates towards the axis
dev CRP sky130_fd_pr__cap_mim_m3_1 4.81 4.08 1 w 7.76 l 7.76
dev CRN sky130_fd_pr__cap_mim_m3_1 [mx 4.81] 4.08 0 w 7.76 l 7.76
dev CCP sky130_fd_pr__cap_mim_m3_1 4.39 12.98 1 w 6.92 l 6.92
dev CCN sky130_fd_pr__cap_mim_m3_1 [mx 4.39] 12.98 0 w 6.92 l 6.92

# rails
rect metal1 0 0 $W 0.44
rect metal1 0 [expr {$H-0.44}] $W $H

# close the 30 nm gaps between nfet rings
foreach x [lrange $xc 0 2] {
    foreach g [list [expr {$x+0.875}] [mx [expr {$x+0.905}]]] {
        rect psubdiff $g 0.20 [expr {$g+0.03}] 2.47
        rect locali $g 0.20 [expr {$g+0.03}] 2.47
    }
}

# source/drain line, n row to p row; s = -1 left side, +1 right side
proc sdline {x s} {
    set b [expr {$x + $s*0.74}]
    rect metal1 [expr {$x + $s*0.45}] 0.76 $b 16.14
    rect metal1 [expr {$x + $s*0.105}] 0.76 $b 1.60
    rect metal1 [expr {$x + $s*0.205}] 14.46 $b 16.14
}
proc sdshared {xa xb} {
    set xl [expr {min($xa,$xb)}]
    set xr [expr {max($xa,$xb)}]
    rect metal1 [expr {$xl+0.45}] 0.76 [expr {$xr-0.45}] 16.14
    rect metal1 [expr {$xl+0.105}] 0.76 [expr {$xr-0.105}] 1.60
    rect metal1 [expr {$xl+0.205}] 14.46 [expr {$xr-0.205}] 16.14
}
# gate stubs to the clock tracks
proc nstub {x y} { rect metal1 [expr {$x-0.145}] 1.76 [expr {$x+0.145}] $y; via1 $x $y }
proc pstub {x y} { rect metal1 [expr {$x-0.155}] $y [expr {$x+0.155}] 14.255; via1 $x $y }

foreach f {expr mx} s {1 -1} yrb [list $yRBP $yRBN] {
    set c1 [$f $x1]; set c2 [$f $x2]; set c3 [$f $x3]; set c4 [$f $x4]
    # OUT | RA | VCM   VBN | RB | VCMFB
    sdline $c1 [expr {-$s}]
    sdshared $c1 $c2
    sdline $c2 $s
    sdline $c3 [expr {-$s}]
    sdshared $c3 $c4
    sdline $c4 $s
    foreach c [list $c1 $c4] { nstub $c $yC2; pstub $c $yC2B }
    foreach c [list $c2 $c3] { nstub $c $yC1; pstub $c $yC1B }
    via1 [expr {$c2 + $s*0.595}] $yVCM
    via1 [expr {$c3 - $s*0.595}] $yVBN
    via1 [expr {$c4 + $s*0.595}] $yVFB
    # Cr top plate side to the axis island
    set xrb [expr {($c3 + $c4)/2}]
    via1 $xrb $yrb
    track $xrb $X0 $yrb
    # Cr bottom plate, in its margin clear of capm
    set xra [expr {($c1 + $c2)/2}]
    via1 $xra $yRA
    track $xra [$f 0.80] $yRA
    via2 [$f 0.80] $yRA
    # output pin on the outer edge; Cc bottom plate
    set xo [expr {$c1 - $s*0.595}]
    via1 $xo $yOUT
    track $xo [$f 0.185] $yOUT
    via1 $xo $yOCC
    track $xo [$f 1.00] $yOCC
    via2 [$f 1.00] $yOCC
}

# inverters: output line on the inner side, away from the VCMFB lines of col4
proc invert {x s ygate yout} {
    set b [expr {$x + $s*0.74}]
    rect metal1 [expr {$x + $s*0.45}] 0.76 $b 16.14
    rect metal1 [expr {$x + $s*0.105}] 0.76 $b 1.18
    rect metal1 [expr {$x + $s*0.105}] 15.30 $b 16.14
    rect metal1 [expr {$x - $s*0.105}] 0.40 [expr {$x - $s*0.335}] 0.76
    rect metal1 [expr {$x - $s*0.105}] 16.14 [expr {$x - $s*0.335}] 16.50
    rect metal1 [expr {$x-0.145}] 1.34 [expr {$x+0.145}] 15.095
    via1 $x 1.50
    via1 $x $ygate
    via1 [expr {$x + $s*0.595}] $yout
}
invert $xMI1 1 $yC1 $yC1B
invert $xMI2 -1 $yC2 $yC2B

# PD pull-down: source strap, drain up to the VCMFB track
rect metal1 [expr {$X0-0.76}] 0.40 [expr {$X0-0.53}] 0.76
rect metal1 [expr {$X0+0.53}] 0.76 [expr {$X0+0.91}] 1.18
rect metal1 [expr {$X0+0.62}] 0.76 [expr {$X0+0.91}] $yVFB
via1 [expr {$X0+0.765}] $yVFB
rect metal1 [expr {$X0-0.48}] 1.34 [expr {$X0+0.48}] 1.66
via1 $X0 1.50

# full-width tracks
track $x2 [mx $x2] $yC1
track $x1 [mx $x1] $yC2
track $x2 [mx $x2] $yC1B
track $x1 [mx $x1] $yC2B
track [expr {$x2+0.595}] [mx [expr {$x2+0.595}]] $yVCM
track [expr {$x3-0.595}] [mx [expr {$x3-0.595}]] $yVBN
track [expr {$x4+0.595}] [mx [expr {$x4+0.595}]] $yVFB

# Cr top plates: m4 to islands on the axis, 1.34 um clear of every capm (capm.11)
foreach y [list $yRBP $yRBN] xp [list 8.50 [mx 8.50]] {
    rect metal4 $xp [expr {$y-0.25}] $X0 [expr {$y+0.25}]
    sq metal3 $X0 $y 0.25
    sq metal4 $X0 $y 0.20
    via3 $X0 $y
    via2 $X0 $y
}
# VCMFB: Cc top plates bridged in m4; m3 riser on the axis to its track and to the pin
rect metal4 8.00 12.60 [mx 8.00] 13.40
via3 $X0 13.00
rect metal3 [expr {$X0-0.20}] 6.25 [expr {$X0+0.20}] $H
via2 $X0 $yVFB
via2 $X0 16.68
rect metal2 [expr {$X0-0.185}] 16.45 [expr {$X0+0.185}] $H

# pin stubs
foreach x [list $xMI1 $X0 $xMI2] { rect metal2 [expr {$x-0.16}] 0 [expr {$x+0.16}] 1.50 }
rect metal2 [expr {$X0-1.15}] 0 [expr {$X0-0.85}] $yVCM
rect metal2 [expr {$X0-0.75}] $yVBN [expr {$X0-0.45}] $H

# ports, in the schematic's order
pin VDD metal1 0 [expr {$H-0.44}] $W $H
pin VSS metal1 0 0 $W 0.44
pin OUTP metal2 0 [expr {$yOUT-0.15}] 0.30 [expr {$yOUT+0.15}]
pin OUTN metal2 [mx 0.30] [expr {$yOUT-0.15}] $W [expr {$yOUT+0.15}]
pin VCM metal2 [expr {$X0-1.15}] 0 [expr {$X0-0.85}] 0.30
pin VBN metal2 [expr {$X0-0.75}] [expr {$H-0.30}] [expr {$X0-0.45}] $H
pin VCMFB metal2 [expr {$X0-0.185}] [expr {$H-0.30}] [expr {$X0+0.185}] $H
pin C1 metal2 [expr {$xMI1-0.16}] 0 [expr {$xMI1+0.16}] 0.30
pin C2 metal2 [expr {$xMI2-0.16}] 0 [expr {$xMI2+0.16}] 0.30
pin PD metal2 [expr {$X0-0.16}] 0 [expr {$X0+0.16}] 0.30

select top cell
variable here [pwd]
cd $out
writeall force gf_cmfb {*}[cellname list children gf_cmfb]
cd $here
units {*}$units0
}

if {$::gf_cmfb::alone} { quit -noprompt }
