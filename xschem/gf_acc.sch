v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_acc: one Cs = 250 fF sampled X vs VCM on S1, floated across SUMP/SUMN on S2 (plates swapped by SGN); Cf 300 fF a side, ARST; SGN chopper around OTA #1} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VCM}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ACCP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ACCN}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OINP}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=OINN}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=OOUTP}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=OOUTN}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=S1}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=S2}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=SGN}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=ARST}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l15 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 0 30 0 1 {name=l16 sig_type=std_logic lab=pb}
T {CS0: Cs unit 50 fF (5 units = 250 fF; 2Cs/Cf =
1.67 gain); separate instances for mismatch; top
plate on plate A} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CS1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l17 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 300 30 0 1 {name=l18 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CS2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l19 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 600 30 0 1 {name=l20 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CS3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l21 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 900 30 0 1 {name=l22 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CS4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l23 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l24 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CFP0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l25 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l26 sig_type=std_logic lab=ACCP}
T {CFP0: Cf unit 50 fF (6 units = 300 fF a side);
top plate on the summing node} 1440 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CFP1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l27 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l28 sig_type=std_logic lab=ACCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CFP2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l29 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l30 sig_type=std_logic lab=ACCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CFP3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l31 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 0 330 0 1 {name=l32 sig_type=std_logic lab=ACCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CFP4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l33 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 300 330 0 1 {name=l34 sig_type=std_logic lab=ACCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CFP5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l35 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 600 330 0 1 {name=l36 sig_type=std_logic lab=ACCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CFN0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l37 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 900 330 0 1 {name=l38 sig_type=std_logic lab=ACCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CFN1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l39 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l40 sig_type=std_logic lab=ACCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CFN2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l41 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l42 sig_type=std_logic lab=ACCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CFN3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l43 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l44 sig_type=std_logic lab=ACCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CFN4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l45 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l46 sig_type=std_logic lab=ACCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CFN5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l47 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 0 630 0 1 {name=l48 sig_type=std_logic lab=ACCN}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MDS1An L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l49 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 320 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MDS1An: phase drivers: minimum inverters (own
complements)} 240 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MDS1Ap L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l53 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MDS1Bn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l57 sig_type=std_logic lab=s1d}
C {devices/lab_pin.sym} 880 600 0 0 {name=l58 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 920 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MDS1Bp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l61 sig_type=std_logic lab=s1d}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MDSGAn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l81 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 280 900 0 0 {name=l82 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 320 930 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MDSGAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 1 {name=l85 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l86 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 620 870 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 900 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MDSGBn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l89 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 880 900 0 0 {name=l90 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 920 930 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MDSGBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l93 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l94 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MGN0na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l97 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l98 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l99 sig_type=std_logic lab=mgn0_m}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MGN0na: S2 gates: S2.!SGN and S2.SGN from NAND2
+ inverter} 1440 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MGN0nb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l101 sig_type=std_logic lab=mgn0_m}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l102 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MGN0pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l105 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l106 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MGN0pb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l109 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l110 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MDG0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l113 sig_type=std_logic lab=t0d}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l114 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MDG0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l117 sig_type=std_logic lab=t0d}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l118 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MGN1na L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l121 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l122 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l123 sig_type=std_logic lab=mgn1_m}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MGN1nb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l125 sig_type=std_logic lab=mgn1_m}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l126 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MGN1pa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l129 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l130 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MGN1pb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l133 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l134 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MDG1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l137 sig_type=std_logic lab=t1d}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l138 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MDG1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l141 sig_type=std_logic lab=t1d}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l142 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MDARAn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l145 sig_type=std_logic lab=arb}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l146 sig_type=std_logic lab=ARST}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MDARAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l149 sig_type=std_logic lab=arb}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l150 sig_type=std_logic lab=ARST}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MDARBn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l153 sig_type=std_logic lab=ard}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l154 sig_type=std_logic lab=arb}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MDARBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l157 sig_type=std_logic lab=ard}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l158 sig_type=std_logic lab=arb}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1500 0 0 {name=MS1An L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l161 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l162 sig_type=std_logic lab=s1dx}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l163 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {MS1An: S1 TGs lvt 1.0/0.15 + 2.0/0.35: Ron
<= 16.4 kOhm at ss 1.62 V -40 C over VCM +-0.3 V
(bar 20 k; bench switch_acc), the least area that
meets it (injection, leakage)} 1440 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=MS1Ap L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l165 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l166 sig_type=std_logic lab=s1bx}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l167 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1500 0 0 {name=MS1Bn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l169 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l170 sig_type=std_logic lab=s1d}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l171 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MS1Bp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l173 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l174 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l175 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1800 0 0 {name=MS20An L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l177 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l178 sig_type=std_logic lab=t0d}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l179 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {MS20An: S2 TGs as S1's, lvt 1.0/0.15 + 2.0/0.35:
about 16 kOhm at ss_cold over VCM +-0.3 V. With
PRST each sample, equal gate areas (3.5 + 1.5)
bent acc_steps to 1.85 % at tt (design notes)} 440 1870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=MS20Ap L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l181 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l182 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l183 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1800 0 0 {name=MS20Bn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l185 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l186 sig_type=std_logic lab=t0d}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l187 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MS20Bp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l189 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l190 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l191 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MS21An L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l193 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l194 sig_type=std_logic lab=t1d}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l195 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1800 0 0 {name=MS21Ap L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l197 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l198 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l199 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1800 0 0 {name=MS21Bn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l201 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l202 sig_type=std_logic lab=t1d}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l203 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MS21Bp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l205 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l206 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l207 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2100 0 0 {name=MRSPn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l209 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l210 sig_type=std_logic lab=ard}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l211 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {MRSPn: ARST TGs 2.0/4.0: <= 7.2 kOhm at ss_cold:
they sit in OTA #1's unity-gain reset loop (a
pole with the OTA input capacitance)} 240 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2100 0 0 {name=MRSPp L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l213 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l214 sig_type=std_logic lab=arb}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l215 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2100 0 0 {name=MRSNn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 1 {name=l217 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l218 sig_type=std_logic lab=ard}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l219 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MRSNp L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l221 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l222 sig_type=std_logic lab=arb}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l223 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2100 0 0 {name=MCI0Pn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=l225 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l226 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l227 sig_type=std_logic lab=OINP}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {MCI0Pn: chopper TGs 2.0/4.0: <= 7.2 kOhm at
ss_cold: in OTA #1's loops, and their thermal
noise adds straight to OTA #1's input noise} 1440 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2100 0 0 {name=MCI0Pp L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l229 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l230 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l231 sig_type=std_logic lab=OINP}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2100 0 0 {name=MCI0Nn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 2070 0 1 {name=l233 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l234 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l235 sig_type=std_logic lab=OINN}
C {devices/lab_pin.sym} 2120 2100 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MCI0Np L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l237 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l238 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l239 sig_type=std_logic lab=OINN}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2400 0 0 {name=MCI1Pn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l241 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l242 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l243 sig_type=std_logic lab=OINN}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2400 0 0 {name=MCI1Pp L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l245 sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l246 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l247 sig_type=std_logic lab=OINN}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2400 0 0 {name=MCI1Nn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l249 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l250 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l251 sig_type=std_logic lab=OINP}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MCI1Np L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l253 sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l254 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l255 sig_type=std_logic lab=OINP}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2400 0 0 {name=MCO0Pn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l257 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l258 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l259 sig_type=std_logic lab=OOUTN}
C {devices/lab_pin.sym} 1520 2400 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2400 0 0 {name=MCO0Pp L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l261 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l262 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l263 sig_type=std_logic lab=OOUTN}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2400 0 0 {name=MCO0Nn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l265 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l266 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l267 sig_type=std_logic lab=OOUTP}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MCO0Np L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l269 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l270 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l271 sig_type=std_logic lab=OOUTP}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2700 0 0 {name=MCO1Pn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l273 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l274 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l275 sig_type=std_logic lab=OOUTP}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2700 0 0 {name=MCO1Pp L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l277 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l278 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l279 sig_type=std_logic lab=OOUTP}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2700 0 0 {name=MCO1Nn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2670 0 1 {name=l281 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l282 sig_type=std_logic lab=sgd}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l283 sig_type=std_logic lab=OOUTN}
C {devices/lab_pin.sym} 920 2700 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2700 0 0 {name=MCO1Np L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l285 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l286 sig_type=std_logic lab=sgb}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l287 sig_type=std_logic lab=OOUTN}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MDS1Cn L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l289 sig_type=std_logic lab=s1e}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l290 sig_type=std_logic lab=s1d}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {MDS1Cn: S1 X-side delay, two inverters L 2.5:
X side opens 3.9-8.1 ns after the VCM side on the
schematic, 6.8-14.5 ns extracted (ff_hot to ss_hot;
bar 2-20 ns): wiring adds ~8 fF a node to the slow
nodes, so L is centred between the two} 1440 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MDS1Cp L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l293 sig_type=std_logic lab=s1e}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l294 sig_type=std_logic lab=s1d}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MDS1Dn L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l297 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l298 sig_type=std_logic lab=s1e}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MDS1Dp L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l301 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} -20 900 0 0 {name=l302 sig_type=std_logic lab=s1e}
C {devices/lab_pin.sym} 20 870 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 900 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=MNS1An L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l305 sig_type=std_logic lab=s1bx}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l306 sig_type=std_logic lab=s1d}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {MNS1An: NOR of s1d and its delayed copy:
X-side enable = S1 + S1 delayed; pull-downs 0.84
and MDS1E 0.84/1.68: X side closes <= 0.8 ns
after the VCM side (extracted, ss_cold; bar 1 ns)} 1440 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2700 0 0 {name=MNS1Bn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l309 sig_type=std_logic lab=s1bx}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l310 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2700 0 0 {name=MNS1Ap L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2730 0 1 {name=l313 sig_type=std_logic lab=mns1_m}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l314 sig_type=std_logic lab=s1d}
C {devices/lab_pin.sym} 2120 2670 0 1 {name=l315 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 2700 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {MNS1Ap: s1d pfet at VDD, so the late edge
(s1f) finds mns1_m charged} 2040 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MNS1Bp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l317 sig_type=std_logic lab=s1bx}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l318 sig_type=std_logic lab=s1f}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l319 sig_type=std_logic lab=mns1_m}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 3000 0 0 {name=MDS1En L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 0 1 {name=l321 sig_type=std_logic lab=s1dx}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l322 sig_type=std_logic lab=s1bx}
C {devices/lab_pin.sym} 320 3030 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 3000 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=MDS1Ep L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l325 sig_type=std_logic lab=s1dx}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l326 sig_type=std_logic lab=s1bx}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=PRST}
C {sky130_fd_pr/nfet_01v8.sym} 300 3300 0 0 {name=MDPRAn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3270 0 1 {name=l401 sig_type=std_logic lab=prb}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l402 sig_type=std_logic lab=PRST}
C {devices/lab_pin.sym} 320 3330 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 3300 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3300 0 0 {name=MDPRAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3330 0 1 {name=l405 sig_type=std_logic lab=prb}
C {devices/lab_pin.sym} 580 3300 0 0 {name=l406 sig_type=std_logic lab=PRST}
C {devices/lab_pin.sym} 620 3270 0 1 {name=l407 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 3300 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 3300 0 0 {name=MDPRBn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3270 0 1 {name=l409 sig_type=std_logic lab=prd}
C {devices/lab_pin.sym} 880 3300 0 0 {name=l410 sig_type=std_logic lab=prb}
C {devices/lab_pin.sym} 920 3330 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 3300 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3300 0 0 {name=MDPRBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3330 0 1 {name=l413 sig_type=std_logic lab=prd}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l414 sig_type=std_logic lab=prb}
C {devices/lab_pin.sym} 1220 3270 0 1 {name=l415 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 3300 0 1 {name=l416 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3300 0 0 {name=MPRAn L=0.15 W=3.5 nf=1 mult=1 ad=1.015 pd=7.58 as=1.015 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 3270 0 1 {name=l417 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l418 sig_type=std_logic lab=prd}
C {devices/lab_pin.sym} 1520 3330 0 1 {name=l419 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1520 3300 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {MPRAn: plate reset TGs, equal gate areas (charges
about cancel), so plate A meets X at VCM each S1;
5 (Ron A + Ron B) Cs is at most 42 ns at ss_cold,
inside the 62.5 ns PRST tick} 1440 3370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3300 0 0 {name=MPRAp L=0.35 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 3330 0 1 {name=l421 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l422 sig_type=std_logic lab=prb}
C {devices/lab_pin.sym} 1820 3270 0 1 {name=l423 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1820 3300 0 1 {name=l424 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 3300 0 0 {name=MPRBn L=0.15 W=3.5 nf=1 mult=1 ad=1.015 pd=7.58 as=1.015 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 3270 0 1 {name=l425 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2080 3300 0 0 {name=l426 sig_type=std_logic lab=prd}
C {devices/lab_pin.sym} 2120 3330 0 1 {name=l427 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2120 3300 0 1 {name=l428 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=MPRBp L=0.35 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l429 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l430 sig_type=std_logic lab=prb}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l431 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l432 sig_type=std_logic lab=VDD}
