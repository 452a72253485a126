v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_pixel: reset pfet, source follower, column sink, clamp capacitor Ccl and lvt clamp TG to VCM} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=SN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VRST}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=RSTB}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=COL}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=X}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=CLAMP}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=VCM}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=VRST}
T {MR: reset, minimum 0.42/0.15, hard reset.
N-well on VRST, its own well: on VDD, VRST up
before VDD forward-biased it (6 mA, ss_cold)} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSF L=0.8 W=1.2 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MSF: source follower 1.2/0.8: gate area ~2x the
1/0.5 first cut halves SF 1/f power (largest
noise line) for ~+0.6 fF on SN (Cgs bootstrapped
by A_SF)} 240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCS L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=vbh}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MCS: column sink 10 uA: bias contract 2 um per 5
uA at L = 1; gate on the held copy vbh of VBN} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CCL0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 900 30 0 1 {name=l24 sig_type=std_logic lab=COL}
T {CCL0: Ccl quarter, 1.0 pF: Ccl = 4 pF >= 16 Cs
keeps droop k ~ 0.06; top plate on floating X} 840 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CCL1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l26 sig_type=std_logic lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CCL2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l28 sig_type=std_logic lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CCL3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l29 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l30 sig_type=std_logic lab=COL}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MDI1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l31 sig_type=std_logic lab=clb}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l32 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {MDI1n: clamp drivers: minimum inverters, own
complement, ~1 ns edges into the TG gates} 2040 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MDI1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=clb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l36 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 20 270 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MDI2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l39 sig_type=std_logic lab=cld}
C {devices/lab_pin.sym} 280 300 0 0 {name=l40 sig_type=std_logic lab=clb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MDI2p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l43 sig_type=std_logic lab=cld}
C {devices/lab_pin.sym} 580 300 0 0 {name=l44 sig_type=std_logic lab=clb}
C {devices/lab_pin.sym} 620 270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MCLn L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l47 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 880 300 0 0 {name=l48 sig_type=std_logic lab=cld}
C {devices/lab_pin.sym} 920 330 0 1 {name=l49 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 920 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MCLn: clamp TG lvt 2.0/0.15 + 4.0/0.35: Ron <=
7.2 kOhm at ss 1.62 V -40 C over VCM +-0.3 V
(bar 10 k; bench switch); off, both gates
reverse biased by ~VCM} 840 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MCLp L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l51 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l52 sig_type=std_logic lab=clb}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l53 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRIn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l60 sig_type=std_logic lab=rstbb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l61 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {MRIn, MRIp: minimum inverter, RSTB -> rstbb for
the sink-bias sample switch} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MRIp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l64 sig_type=std_logic lab=rstbb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l65 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 320 570 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 600 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l68 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l69 sig_type=std_logic lab=rstbb}
C {devices/lab_pin.sym} 620 630 0 1 {name=l70 sig_type=std_logic lab=vbh}
C {devices/lab_pin.sym} 620 600 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {MSH: sink-bias sample switch, minimum nfet: on
while RSTB = 0 (reset slot, and PD), off from RSTB's
rise, one clamp slot before the clamp instant. The
sink then runs on the held vbh for the frame: VBN's
noise and the CMFB refresh kicks on VBN stay out of
COL (they were 20 e of the 44 e front-end estimate
and a frame-to-frame pedestal of +-6 mV); what is
frozen on vbh is constant over the frame, which the
CMS (H(0) = 0) cancels. Gate swing VDD - VBN >= 0.9 V} 540 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CSH model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l72 sig_type=std_logic lab=vbh}
C {devices/lab_pin.sym} 900 630 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {CSH: hold cap 0.5 pF, top plate on vbh: MSH's
injection (~0.2 fC) moves vbh ~0.3 mV, settled in the
clamp slot; 1 pA of leakage drifts it 2 uV/us} 840 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CBL0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l74 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {CBL0-5: column band limit, 6 x 1.0 pF to VSS.
Sampled thermal noise of follower and sink goes
as kT/C here (3 pF: 15.4 e, ff_hot); currents
held. COL settles in ~45 ns, slews 1.6 V/us} 1140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CBL1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l76 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CBL2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l78 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CBL3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l86 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CBL4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l88 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 600 0 0 {name=CBL5 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 1 {name=l90 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
