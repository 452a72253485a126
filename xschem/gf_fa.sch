v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_fa: flip-around track and hold around OTA #2; Ch 500 fF a side; FTRK tracks ACCP/ACCN with OTA #2 at unity gain, FHLD flips Ch to the outputs; PD parks the outputs at VCM} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ACCP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ACCN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=INP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=INN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=FTRK}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=FHLD}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=VCM}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=PD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CHP0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l14 sig_type=std_logic lab=hp}
T {CHP0: Ch unit 50 fF (10 units = 500 fF a side);
top plate on the OTA #2 input (virtual ground)} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CHP1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l15 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 300 30 0 1 {name=l16 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CHP2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 600 30 0 1 {name=l18 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CHP3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l19 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 900 30 0 1 {name=l20 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CHP4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l22 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CHP5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l23 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l24 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CHP6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l25 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l26 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CHP7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l27 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l28 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CHP8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l29 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 0 330 0 1 {name=l30 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CHP9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 1 {name=l31 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 300 330 0 1 {name=l32 sig_type=std_logic lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CHN0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l33 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 600 330 0 1 {name=l34 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CHN1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l35 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 900 330 0 1 {name=l36 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CHN2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l37 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l38 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CHN3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l39 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l40 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CHN4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l41 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l42 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CHN5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l43 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l44 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CHN6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l45 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 630 0 1 {name=l46 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CHN7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 1 {name=l47 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 300 630 0 1 {name=l48 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CHN8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l49 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 600 630 0 1 {name=l50 sig_type=std_logic lab=hn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CHN9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l51 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 900 630 0 1 {name=l52 sig_type=std_logic lab=hn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MDTRAn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l53 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=FTRK}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MDTRAn: phase drivers: minimum inverters (own
complements)} 1140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MDTRAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l57 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l58 sig_type=std_logic lab=FTRK}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MDTRBn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l61 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MDTRBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l65 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l66 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MDTRCn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l69 sig_type=std_logic lab=tbx}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MDTRCn: ACC-side track drivers, L 0.5: ~0.5 ns
later, so the unity-gain switch opens first
(bottom-plate)} -60 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MDTRCp L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 1 {name=l73 sig_type=std_logic lab=tbx}
C {devices/lab_pin.sym} 280 900 0 0 {name=l74 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 320 870 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 900 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MDTRDn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l77 sig_type=std_logic lab=tdx}
C {devices/lab_pin.sym} 580 900 0 0 {name=l78 sig_type=std_logic lab=tbx}
C {devices/lab_pin.sym} 620 930 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MDTRDp L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 1 {name=l81 sig_type=std_logic lab=tdx}
C {devices/lab_pin.sym} 880 900 0 0 {name=l82 sig_type=std_logic lab=tbx}
C {devices/lab_pin.sym} 920 870 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 900 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MDHLAn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=FHLD}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MDHLAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l89 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l90 sig_type=std_logic lab=FHLD}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MDHLBn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l93 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l94 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MDHLBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l97 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l98 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MDPDAn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l101 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l102 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MDPDAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l105 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l106 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MDPDBn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l109 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l110 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MDPDBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l113 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l114 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MTPn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l117 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l118 sig_type=std_logic lab=tdx}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l119 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MTPn: Ch-path TGs lvt 1.0/0.15 + 2.0/0.35: Ron
<= 16.3 kOhm at ss 1.62 V -40 C over VCM +-0.3 V
(bar 20 k; bench switch)} 1140 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MTPp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l121 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l122 sig_type=std_logic lab=tbx}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l123 sig_type=std_logic lab=ACCP}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=MTNn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l125 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l126 sig_type=std_logic lab=tdx}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l127 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MTNp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l129 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l130 sig_type=std_logic lab=tbx}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l131 sig_type=std_logic lab=ACCN}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MUPn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l133 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l134 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l135 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {MUPn: unity-gain TGs: same class; open first,
their injection is signal independent (input at
VCM)} -60 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=MUPp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l137 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l138 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l139 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=MUNn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l141 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l142 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l143 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=MUNp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l145 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l146 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l147 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MHPn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l149 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l150 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l151 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=MHPp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l153 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l154 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l155 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1500 0 0 {name=MHNn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l157 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l158 sig_type=std_logic lab=hd}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l159 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1500 0 0 {name=MHNp L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l161 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l162 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l163 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MPKPn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l165 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l166 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l167 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {MPKPn: PD park TGs, small (0.42/1.0): no speed
needed, least load on the outputs} -60 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1800 0 0 {name=MPKPp L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l169 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l170 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l171 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=MPKNn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l173 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l174 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l175 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1800 0 0 {name=MPKNp L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l177 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l178 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l179 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MPKIPn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l401 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l402 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l403 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l404 sig_type=std_logic lab=VSS}
T {MPKIPn: OTA #2's inputs parked too, so Ch
is emptied in PD and the flip-around, held by
FHLD from PD release, starts from zero} 1140 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1800 0 0 {name=MPKIPp L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l405 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l406 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l407 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=MPKINn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l409 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l410 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l411 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1800 0 0 {name=MPKINp L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l413 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l414 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l415 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l416 sig_type=std_logic lab=VDD}
