v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_bias: beta-multiplier bias (M = 4, res_high_po_0p35 segments), unit 5 uA; VCN/VCP cascode gates; zero-current start-up; PD clamps. 12.2 uA total at tt (8.7 ss_cold .. 16.6 ff_hot), 0.04 uA in PD at ff_hot.} -200 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {M3: 1:1 copy of M4 feeds M1; W=4 L=1 = contract unit (5 uA per 4 um)} -60 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDD}
T {M4: diode, VBP = its gate at 5 uA (contract: pfet W=4 L=1)} 340 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {M1: diode, VBN = its gate at 5 uA (contract: nfet W=2 L=1)} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2a L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l14 lab=nr}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=VBN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {M2a-d: M = 4 units of M1, separate instances (own mismatch draws);} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2b L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l18 lab=nr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=VSS}
T {I R = VGS1 - VGS2 = Vov1/2 (constant gm: gm1 = 1/R)} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2c L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 820 30 0 1 {name=l22 lab=nr}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2d L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l26 lab=nr}
C {devices/lab_pin.sym} 980 0 0 0 {name=l27 lab=VBN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=R1a L=3.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 250 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 400 220 0 1 {name=l151 lab=nr}
N 400 280 400 300 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 330 0 0 {name=R1b L=3.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 330 0 0 {name=l152 lab=VSS}
N 400 360 400 380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 410 0 0 {name=R1c L=3.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 410 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 400 440 0 1 {name=l154 lab=VSS}
T {R1a-c: 3 x 3.85 um = 14.4 kOhm at tt, heads included.
Sets the beta multiplier's unit current (5.0 uA in M1).
Drawn as the layout extracts it. high_po, because xhigh_po
loses its tempco in ngspice.} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M5a L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l32 lab=VCN}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l33 lab=m5a}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l35 lab=VDD}
T {M5a-d: 4 units of M4 in series = 1/4 unit (1.25 uA), same density} 1340 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M5b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l36 lab=m5a}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l37 lab=m5b}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M5c L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l40 lab=m5b}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l41 lab=m5c}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M5d L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l44 lab=m5c}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M6a L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l48 lab=VCN}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l49 lab=m6a}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l50 lab=VCN}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l51 lab=VSS}
T {M6a-d: 4 cascode units (W=2 L=0.5) in series at 1/4 unit = replica of a cascode at 5 uA} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M6b L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l52 lab=m6a}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l53 lab=m6b}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l54 lab=VCN}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M6c L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l56 lab=m6b}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l57 lab=m6c}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 lab=VCN}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M6d L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l60 lab=m6c}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l61 lab=ncs}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l62 lab=VCN}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1050 0 0 {name=R2a L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1400 1020 0 1 {name=l156 lab=ncs}
N 1400 1080 1400 1100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1130 0 0 {name=R2b L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1130 0 0 {name=l157 lab=VSS}
N 1400 1160 1400 1180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1210 0 0 {name=R2c L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1210 0 0 {name=l158 lab=VSS}
N 1400 1240 1400 1260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1290 0 0 {name=R2d L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1290 0 0 {name=l159 lab=VSS}
N 1400 1320 1400 1340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1370 0 0 {name=R2e L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1370 0 0 {name=l160 lab=VSS}
N 1400 1400 1400 1420 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1450 0 0 {name=R2f L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l161 lab=VSS}
N 1400 1480 1400 1500 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1530 0 0 {name=R2g L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l162 lab=VSS}
N 1400 1560 1400 1580 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1610 0 0 {name=R2h L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1610 0 0 {name=l163 lab=VSS}
N 1400 1640 1400 1660 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1690 0 0 {name=R2i L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1690 0 0 {name=l164 lab=VSS}
N 1400 1720 1400 1740 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1770 0 0 {name=R2j L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1770 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 1400 1800 0 1 {name=l166 lab=VSS}
T {R2a-j: 10 x 24.1 um = 250 kOhm at tt. Its 1.25 uA holds
the NMOS mirror's Vds in the cascode replica at Vdsat + 0.1 V
(0.21 to 0.34 V over the corners), which gives VCN.} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1050 0 0 {name=R3a L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1050 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2000 -1020 0 1 {name=l168 lab=pcs}
N 2000 -1080 2000 -1100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1130 0 0 {name=R3b L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1130 0 0 {name=l169 lab=VSS}
N 2000 -1160 2000 -1180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1210 0 0 {name=R3c L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1210 0 0 {name=l170 lab=VSS}
N 2000 -1240 2000 -1260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1290 0 0 {name=R3d L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1290 0 0 {name=l171 lab=VSS}
N 2000 -1320 2000 -1340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1370 0 0 {name=R3e L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1370 0 0 {name=l172 lab=VSS}
N 2000 -1400 2000 -1420 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1450 0 0 {name=R3f L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1450 0 0 {name=l173 lab=VSS}
N 2000 -1480 2000 -1500 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1530 0 0 {name=R3g L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1530 0 0 {name=l174 lab=VSS}
N 2000 -1560 2000 -1580 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1610 0 0 {name=R3h L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1610 0 0 {name=l175 lab=VSS}
N 2000 -1640 2000 -1660 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1690 0 0 {name=R3i L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1690 0 0 {name=l176 lab=VSS}
N 2000 -1720 2000 -1740 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1770 0 0 {name=R3j L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1770 0 0 {name=l177 lab=VSS}
N 2000 -1800 2000 -1820 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1850 0 0 {name=R3k L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1850 0 0 {name=l178 lab=VSS}
N 2000 -1880 2000 -1900 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1930 0 0 {name=R3l L=24.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1930 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 2000 -1960 0 1 {name=l180 lab=VDD}
T {R3a-l: 12 x 24.1 um = 300 kOhm at tt. Its 1.25 uA holds
the PMOS mirror's |Vds| at Vdsat + 0.1 V (0.24 to 0.38 V
over the corners), which gives VCP. Same segments as R2,
so both share one array.} 2140 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=M8d L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l70 lab=m8c}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l71 lab=pcs}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l72 lab=VCP}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l73 lab=VDD}
T {M8a-d: 4 PMOS cascode units (W=4 L=0.5) in series at 1/4 unit = replica of a cascode at 5 uA} 1940 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M8c L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l74 lab=m8b}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l75 lab=m8c}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l76 lab=VCP}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M8b L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l78 lab=m8a}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l79 lab=m8b}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l80 lab=VCP}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M8a L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l82 lab=VCP}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l83 lab=m8a}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l84 lab=VCP}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M7a L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l86 lab=VCP}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l87 lab=m7a}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l88 lab=VBN}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l89 lab=VSS}
T {M7a-d: 4 units of M1 in series = 1/4 unit sink} 1940 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M7b L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l90 lab=m7a}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l91 lab=m7b}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l92 lab=VBN}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M7c L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l94 lab=m7b}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l95 lab=m7c}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l96 lab=VBN}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M7d L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l98 lab=m7c}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l100 lab=VBN}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=Msu L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l102 lab=S}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l104 lab=VBP}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l105 lab=VDD}
T {Msu: small copy of M4: pulls S to VDD once the core runs; carries only leakage then} 2640 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -250 0 0 {name=Msl L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -280 0 1 {name=l106 lab=S}
C {devices/lab_pin.sym} 2720 -220 0 1 {name=l107 lab=nsl}
C {devices/lab_pin.sym} 2680 -250 0 0 {name=l108 lab=VCP}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l109 lab=VSS}
T {Msl: sense; on while VCP is high and VCN low (zero state); once started VCP < VCN: off} 2640 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mss L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l110 lab=nsl}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l111 lab=VCN}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l112 lab=pdb}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l113 lab=VSS}
T {Mss: PD opens the sense path so that S can be held at VDD} 2640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -600 0 0 {name=Msf L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -570 0 1 {name=l114 lab=S}
C {devices/lab_pin.sym} 3120 -630 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l116 lab=pdb}
C {devices/lab_pin.sym} 3120 -600 0 1 {name=l117 lab=VDD}
T {Msf: PD forces S to the started state (VDD)} 3040 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -600 0 0 {name=Mjs L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -570 0 1 {name=l118 lab=nj}
C {devices/lab_pin.sym} 3520 -630 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l120 lab=PD}
C {devices/lab_pin.sym} 3520 -600 0 1 {name=l121 lab=VDD}
T {Mjs: series switch, off in PD (W=1: not to limit Mj)} 3440 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -350 0 0 {name=Mj L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -320 0 1 {name=l122 lab=VBN}
C {devices/lab_pin.sym} 3520 -380 0 1 {name=l123 lab=nj}
C {devices/lab_pin.sym} 3480 -350 0 0 {name=l124 lab=S}
C {devices/lab_pin.sym} 3520 -350 0 1 {name=l125 lab=VDD}
T {Mj: injector into VBN while S is low; W=1 L=0.5 lifts VBN fast at ss_cold (~0.2 us saved)} 3440 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 200 0 0 {name=Mi2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l126 lab=pdb}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l128 lab=PD}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l129 lab=VDD}
T {Mi1/Mi2: PD inverter, own complement} 3040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 450 0 0 {name=Mi1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 420 0 1 {name=l130 lab=pdb}
C {devices/lab_pin.sym} 3120 480 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3080 450 0 0 {name=l132 lab=PD}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=Mc1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l134 lab=VBN}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l136 lab=PD}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l137 lab=VSS}
T {Mc1-4: PD clamps VBN, VCN to VSS and VBP, VCP to VDD} 3440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 200 0 0 {name=Mc2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l138 lab=VCN}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l140 lab=PD}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 500 0 0 {name=Mc3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 530 0 1 {name=l142 lab=VBP}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l144 lab=pdb}
C {devices/lab_pin.sym} 3520 500 0 1 {name=l145 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 500 0 0 {name=Mc4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 530 0 1 {name=l146 lab=VCP}
C {devices/lab_pin.sym} 3720 470 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l148 lab=pdb}
C {devices/lab_pin.sym} 3720 500 0 1 {name=l149 lab=VDD}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=VCN}
C {devices/opin.sym} -400 -760 0 0 {name=p7 lab=VCP}
