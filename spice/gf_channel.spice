* gf_channel: one gayfeather-cms channel, hand-written SPICE above the leaves and gf_core.
* Pixel front end -> clamp -> CMS accumulator (gf_core) -> flip-around output (gf_fa + OTA #2).
* The phases come from gf_seq (rtl/gf_seq.sv), outside the macro; the ADC's 1 pF sampling loads
* belong to the bench.
*
* Macro pins: VDD VSS SN VRST VCM PD, the phase inputs, OUTP OUTN.
* Wire-load capacitors below are ESTIMATES (no layout yet): ~0.1 fF/um over the lengths noted.
.include spice/gf_core.spice
.subckt gf_channel VDD VSS SN VRST VCM PD RSTB CLAMP ARST S1 S2 SGN CA1 CA2 CB1 CB2 FTRK FHLD
+ OUTP OUTN
* bias: beta multiplier with start-up; PD clamps every bias node
xbias VDD VSS PD vbn vbp vcn vcp gf_bias
* pixel front end: reset, source follower, column sink, clamp capacitor and clamp switch
xpix VDD VSS SN VRST RSTB col vbn x CLAMP VCM gf_pixel
* accumulator core: gf_acc + OTA #1 + CMFB #1
xcore VDD VSS x VCM accp accn S1 S2 SGN ARST CA1 CA2 PD vbn vbp vcn vcp gf_core
* flip-around output: hold caps and switches, OTA #2 and CMFB #2
xfa VDD VSS accp accn fainp fainn OUTP OUTN FTRK FHLD VCM PD gf_fa
xota2 VDD VSS fainp fainn OUTP OUTN vbn vbp vcn vcp vcmfb2 gf_ota
xcmfb2 VDD VSS OUTP OUTN VCM vbn vcmfb2 CB1 CB2 PD gf_cmfb
* wire-load estimates: column line (pixel to clamp, ~200 um), X (~30 um), the accumulator
* outputs to the flip-around (~100 um), OTA #2's inputs (~30 um)
cw_col col VSS 20f
cw_x x VSS 3f
cw_accp accp VSS 10f
cw_accn accn VSS 10f
cw_fainp fainp VSS 3f
cw_fainn fainn VSS 3f
.ends gf_channel
