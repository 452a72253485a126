* gf_channel: one channel, pixel to ADC; drawn as one macro (layout/gf_channel.tcl).
.include spice/gf_core.spice
.include spice/gf_out.spice

.subckt gf_channel VDD VSS SN VRST VCM PD RSTB CLAMP ARST PRST S1 S2 SGN CA1 CA2 CB1 CB2 FTRK FHLD
+ OUTP OUTN
* bias: beta multiplier with start-up; PD clamps every bias node
xbias VDD VSS PD vbn vbp vcn vcp gf_bias
xpix VDD VSS SN VRST RSTB col vbn x CLAMP vcmi gf_pixel
* accumulator core: gf_acc + OTA #1 + CMFB #1
xcore VDD VSS x vcmi accp accn S1 S2 SGN ARST PRST CA1 CA2 PD vbn vbp vcn vcp o1p o1n o1p o1n i1p i1n cf1
+ gf_core
xout VDD VSS accp accn OUTP OUTN FTRK FHLD vcmi PD CB1 CB2 vbn vbp vcn vcp OUTP OUTN i2p i2n cf2
+ gf_out
xvcm VDD VSS VCM vcmi gf_vcm
.ends gf_channel
