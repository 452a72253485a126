v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_ota: fully differential folded-cascode OTA, nfet_01v8_lvt input, output CM on VCMFB} -200 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -610 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -580 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 -550 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -300 -520 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} -300 -490 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -300 -460 0 0 {name=p9 lab=VCN}
C {devices/ipin.sym} -300 -430 0 0 {name=p10 lab=VCP}
C {devices/ipin.sym} -300 -400 0 0 {name=p11 lab=VCMFB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1a L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=FN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP1b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l51 lab=FN}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP1c L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l54 lab=VBP}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l55 lab=FN}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l56 lab=VDD}
T {MP1a-c: folding source 15 uA = 10 input + 5 branch: 3 contract units pfet W=4 L=1 on VBP; separate instances, since m= copies share one mismatch draw} -20 -460 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 lab=FN}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=VCP}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=VDD}
T {MPC1: PMOS cascode 5 uA: contract W=4 L=0.5 per 5 uA on VCP (folding node |Vds| ~0.3 V)} -20 -310 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNC1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=VCN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=SN}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {MNC1: NMOS cascode 5 uA: contract W=2 L=0.5 per 5 uA on VCN} -20 -160 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNS1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 lab=SN}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 lab=VCMFB}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {MNS1: CM-controlled sink 5 uA, the VBN unit (W=2 L=1), so VCMFB = VBN at balance; 5 uA branches, not 10: half the output conductance} -20 -10 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP2a L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l19 lab=FP}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MP2b L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l59 lab=FP}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP2c L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l62 lab=VBP}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l63 lab=FP}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l64 lab=VDD}
T {MP2a-c: as MP1a-c} 980 -460 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=MPC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l21 lab=FP}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l22 lab=VCP}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l24 lab=VDD}
T {MPC2: as MPC1} 980 -310 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNC2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l26 lab=VCN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l27 lab=SP}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l28 lab=VSS}
T {MNC2: as MNC1} 980 -160 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MNS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l29 lab=SP}
C {devices/lab_pin.sym} 980 50 0 0 {name=l30 lab=VCMFB}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l32 lab=VSS}
T {MNS2: as MNS1} 980 -10 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -250 0 0 {name=MIN1 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l33 lab=FN}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l34 lab=INP}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l36 lab=VSS}
T {MIN1: lvt pair, required (input CM 0.81 V at 1.62 V); 10 uA, weak inversion; W=10: tail Vds ~0.2 V at ss_cold, Cgs small against the chopper TGs (that pole sets the reset margin)} 1980 -310 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -250 0 0 {name=MIN2 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -280 0 1 {name=l37 lab=FP}
C {devices/lab_pin.sym} 2980 -250 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 3020 -220 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l40 lab=VSS}
T {MIN2: as MIN1} 2980 -310 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 50 0 0 {name=MTa L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 20 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 2480 50 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2520 50 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 50 0 0 {name=MTb L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 2780 50 0 0 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 50 0 0 {name=MTc L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 20 0 1 {name=l69 lab=TAIL}
C {devices/lab_pin.sym} 3080 50 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 3120 80 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 3120 50 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 50 0 0 {name=MTd L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 20 0 1 {name=l73 lab=TAIL}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l74 lab=VBN}
C {devices/lab_pin.sym} 3420 80 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 3420 50 0 1 {name=l76 lab=VSS}
T {MTa-d: tail 20 uA: 4 contract units nfet W=2 L=1 on VBN, separate instances} 2480 -10 0 0 0.17 0.17 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -250 0 0 {name=CLP model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -280 0 1 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 4000 -220 0 1 {name=l46 lab=VSS}
T {CLP: output load 1.5 pF, top plate on the output: sampled thermal noise goes as kT over the load, so capacitance, not current, buys noise margin; currents held, so settling and phase margin only improve; keeps the light-load crossover below the folding and chopper-TG poles} 3980 -310 0 0 0.17 0.17 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 50 0 0 {name=CLN model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 20 0 1 {name=l47 lab=OUTN}
C {devices/lab_pin.sym} 4000 80 0 1 {name=l48 lab=VSS}
T {CLN: as CLP} 3980 -10 0 0 0.17 0.17 {}
T {Polarity: OUTP - OUTN = A (INP - INN): INP's device folds into FN, the OUTN side. Power-down: the bias pulls VBN, VCN, VCMFB to VSS and VBP, VCP to VDD; every branch is then off.} -200 -850 0 0 0.2 0.2 {}
