v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gf_vcm: VCM isolation switches and decoupling of the inner VCMI} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VCMI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MISO0 L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MISO0-3: isolation, 4 separate lvt 5/0.15 gated by
VDD. The TGs on VCMI have their n-wells on VDD, so
VCM stays off their p+ junctions until the supply
is up and a VCM that comes before VDD forward-biases
nothing. Four in parallel: Ron 0.8 kOhm at VCM =
VDD/2, ss_cold (bench vcm). An nfet alone passes
little above VDD/2 at 1.62 V (15 MOhm at +0.3 V)} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MISO1 L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MISO2 L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MISO3 L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CD0 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l21 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {CD0, CD1: decoupling, 2 x 1.0 pF to VSS, top plate
on VCMI. They take the kicks of S1 and of the CMFB
refresh, and the switches recharge them in
5 RC = 10 ns, inside one 62.5 ns tick} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CD1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l23 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
