v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_cmfb: switched-capacitor common-mode feedback (Cc sense, Cr refresh on C1/C2)} -200 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -300 -610 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 -580 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -300 -550 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -300 -520 0 0 {name=p7 lab=VCMFB}
C {devices/ipin.sym} -300 -490 0 0 {name=p8 lab=C1}
C {devices/ipin.sym} -300 -460 0 0 {name=p9 lab=C2}
C {devices/ipin.sym} -300 -430 0 0 {name=p10 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=C1B}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=C1}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VSS}
T {MI1N: C1 inverter, minimum: drives 4 TG gates} -20 -660 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -750 0 0 {name=MI1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l6 lab=C1}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l7 lab=C1B}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l9 lab=C2B}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l10 lab=C2}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l12 lab=VSS}
T {MI2N: C2 inverter, as C1's} 1380 -660 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -750 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l14 lab=C2}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l15 lab=C2B}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CCP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l17 lab=VCMFB}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l18 lab=OUTP}
T {CCP: sense cap Cc 100 fF: top plate on the floating VCMFB; 2 Cc against the sinks' gates gives ~0.8 of the output CM on VCMFB} -20 -460 0 0 0.17 0.17 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -400 0 0 {name=CRP model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -430 0 1 {name=l19 lab=RBP}
C {devices/lab_pin.sym} 450 -370 0 1 {name=l20 lab=RAP}
T {CRP: refresh cap Cr 125 fF (top plate on the VCMFB side): error x Cc/(Cc+Cr) = 0.44 per 250 ns refresh, under 1% in 2 us from VCMFB at VSS (0.33% simulated at ss_hot)} 430 -460 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MS1APN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 lab=VCM}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 lab=C1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l23 lab=RAP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 lab=VSS}
T {MS1APN: lvt TGs 0.84/0.15 + 1.68/0.35 (standard devices do not pass 0.81 V at ss_cold): ~22 kOhm worst, 11 time constants of Cr in a 62 ns phase} -20 -260 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -200 0 0 {name=MS1APP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l26 lab=C1B}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l27 lab=RAP}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MS1BPN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l29 lab=VBN}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l30 lab=C1}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l31 lab=RBP}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l32 lab=VSS}
T {MS1BPN: lvt TG: Cr plate to VBN in C1} -20 -110 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -50 0 0 {name=MS1BPP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -80 0 1 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 430 -50 0 0 {name=l34 lab=C1B}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l35 lab=RBP}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MS2APN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l38 lab=C2}
C {devices/lab_pin.sym} 20 130 0 1 {name=l39 lab=RAP}
C {devices/lab_pin.sym} 20 100 0 1 {name=l40 lab=VSS}
T {MS2APN: lvt TG: Cr onto the output in C2} -20 40 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 100 0 0 {name=MS2APP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 430 100 0 0 {name=l42 lab=C2B}
C {devices/lab_pin.sym} 470 130 0 1 {name=l43 lab=RAP}
C {devices/lab_pin.sym} 470 100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MS2BPN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l45 lab=VCMFB}
C {devices/lab_pin.sym} -20 250 0 0 {name=l46 lab=C2}
C {devices/lab_pin.sym} 20 280 0 1 {name=l47 lab=RBP}
C {devices/lab_pin.sym} 20 250 0 1 {name=l48 lab=VSS}
T {MS2BPN: lvt TG: Cr onto VCMFB in C2} -20 190 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 250 0 0 {name=MS2BPP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 220 0 1 {name=l49 lab=VCMFB}
C {devices/lab_pin.sym} 430 250 0 0 {name=l50 lab=C2B}
C {devices/lab_pin.sym} 470 280 0 1 {name=l51 lab=RBP}
C {devices/lab_pin.sym} 470 250 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=CCN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l53 lab=VCMFB}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l54 lab=OUTN}
T {CCN: sense cap Cc 100 fF: top plate on the floating VCMFB; 2 Cc against the sinks' gates gives ~0.8 of the output CM on VCMFB} 1380 -460 0 0 0.17 0.17 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -400 0 0 {name=CRN model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -430 0 1 {name=l55 lab=RBN}
C {devices/lab_pin.sym} 1850 -370 0 1 {name=l56 lab=RAN}
T {CRN: refresh cap Cr 125 fF (top plate on the VCMFB side): error x Cc/(Cc+Cr) = 0.44 per 250 ns refresh, under 1% in 2 us from VCMFB at VSS (0.33% simulated at ss_hot)} 1830 -460 0 0 0.17 0.17 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=MS1ANN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l57 lab=VCM}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l58 lab=C1}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l59 lab=RAN}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l60 lab=VSS}
T {MS1ANN: lvt TGs 0.84/0.15 + 1.68/0.35 (standard devices do not pass 0.81 V at ss_cold): ~22 kOhm worst, 11 time constants of Cr in a 62 ns phase} 1380 -260 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -200 0 0 {name=MS1ANP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 -230 0 1 {name=l61 lab=VCM}
C {devices/lab_pin.sym} 1830 -200 0 0 {name=l62 lab=C1B}
C {devices/lab_pin.sym} 1870 -170 0 1 {name=l63 lab=RAN}
C {devices/lab_pin.sym} 1870 -200 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -50 0 0 {name=MS1BNN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l66 lab=C1}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l67 lab=RBN}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l68 lab=VSS}
T {MS1BNN: lvt TG: Cr plate to VBN in C1} 1380 -110 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -50 0 0 {name=MS1BNP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 -80 0 1 {name=l69 lab=VBN}
C {devices/lab_pin.sym} 1830 -50 0 0 {name=l70 lab=C1B}
C {devices/lab_pin.sym} 1870 -20 0 1 {name=l71 lab=RBN}
C {devices/lab_pin.sym} 1870 -50 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=MS2ANN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l74 lab=C2}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l75 lab=RAN}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l76 lab=VSS}
T {MS2ANN: lvt TG: Cr onto the output in C2} 1380 40 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 100 0 0 {name=MS2ANP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 70 0 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 1830 100 0 0 {name=l78 lab=C2B}
C {devices/lab_pin.sym} 1870 130 0 1 {name=l79 lab=RAN}
C {devices/lab_pin.sym} 1870 100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=MS2BNN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l81 lab=VCMFB}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l82 lab=C2}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l83 lab=RBN}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l84 lab=VSS}
T {MS2BNN: lvt TG: Cr onto VCMFB in C2} 1380 190 0 0 0.17 0.17 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 250 0 0 {name=MS2BNP L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 220 0 1 {name=l85 lab=VCMFB}
C {devices/lab_pin.sym} 1830 250 0 0 {name=l86 lab=C2B}
C {devices/lab_pin.sym} 1870 280 0 1 {name=l87 lab=RBN}
C {devices/lab_pin.sym} 1870 250 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l89 lab=VCMFB}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l90 lab=PD}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l92 lab=VSS}
T {MPD: PD pulls VCMFB to VSS (sinks off); L=1 for low off-leakage while VCMFB is held} 2980 -460 0 0 0.17 0.17 {}
T {Refresh: C1 charges Cr to VCM - VBN; C2 puts Cr across Cc (output to VCMFB), so Cc converges to VCM - VBN and the output CM to VCM. C1, C2 non-overlapping; both low holds VCMFB (only caps and off TGs on it). PD: C1 = C2 = 0 by the sequencer; VCMFB to VSS; no static path.} -200 -850 0 0 0.2 0.2 {}
