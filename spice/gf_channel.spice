* gf_channel: one channel, pixel to ADC; wire loads are estimates where nothing is drawn yet.
.include spice/gf_core.spice

* gf_front: the pixel (drawn) and X's line to the accumulator
.subckt gf_front VDD VSS SN VRST RSTB COL VBN X CLAMP VCM
xpix VDD VSS SN VRST RSTB COL VBN X CLAMP VCM gf_pixel
* X, the pixel's pin to the accumulator's S1 switch, ~30 um: an estimate until the macro is drawn
cw_x X VSS 3f
.ends gf_front

* gf_out: the flip-around output: hold capacitors and switches (gf_fa), OTA #2 and CMFB #2.
* O2P/O2N: OTA #2's outputs, joined to OUTP/OUTN in gf_channel (the loop benches' break);
* I2P/I2N (OTA #2's inputs) and CF2 (CMFB #2's node): test pins, as in gf_core.
.subckt gf_out VDD VSS ACCP ACCN OUTP OUTN FTRK FHLD VCM PD CB1 CB2 VBN VBP VCN VCP
+ O2P O2N I2P I2N CF2
xfa VDD VSS ACCP ACCN I2P I2N OUTP OUTN FTRK FHLD VCM PD gf_fa
xota2 VDD VSS I2P I2N O2P O2N VBN VBP VCN VCP CF2 gf_ota
xcmfb2 VDD VSS OUTP OUTN VCM VBN CF2 CB1 CB2 PD gf_cmfb
* accumulator outputs to the flip-around, ~100 um each
cw_accp ACCP VSS 10f
cw_accn ACCN VSS 10f
* OTA #2's inputs, ~30 um each
cw_fainp I2P VSS 3f
cw_fainn I2N VSS 3f
.ends gf_out

.subckt gf_vcm VDD VSS VCM VCMI
* isolation, 4 x lvt 5/0.15 gated by VDD: keeps VCM off the TGs' p+ (n-wells on VDD) until the
* supply is up, so VCM before VDD forward-biases nothing
xiso0 VCMI VDD VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 m=1
xiso1 VCMI VDD VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 m=1
xiso2 VCMI VDD VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 m=1
xiso3 VCMI VDD VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 m=1
* decoupling, 2 pF: S1 and refresh kicks
xcd0 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xcd1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
.ends gf_vcm

.subckt gf_channel VDD VSS SN VRST VCM PD RSTB CLAMP ARST PRST S1 S2 SGN CA1 CA2 CB1 CB2 FTRK FHLD
+ OUTP OUTN
* bias: beta multiplier with start-up; PD clamps every bias node
xbias VDD VSS PD vbn vbp vcn vcp gf_bias
xfront VDD VSS SN VRST RSTB col vbn x CLAMP vcmi gf_front
* accumulator core: gf_acc + OTA #1 + CMFB #1
xcore VDD VSS x vcmi accp accn S1 S2 SGN ARST PRST CA1 CA2 PD vbn vbp vcn vcp o1p o1n o1p o1n i1p i1n cf1
+ gf_core
xout VDD VSS accp accn OUTP OUTN FTRK FHLD vcmi PD CB1 CB2 vbn vbp vcn vcp OUTP OUTN i2p i2n cf2
+ gf_out
xvcm VDD VSS VCM vcmi gf_vcm
.ends gf_channel
