* gf_channel: one gayfeather-cms channel, hand-written SPICE above the leaves and gf_core.
* Pixel front end -> clamp -> CMS accumulator (gf_core) -> flip-around output (gf_out).
* The phases come from gf_seq (rtl/gf_seq.sv), outside the macro; the ADC's 1 pF sampling loads
* belong to the bench.
*
* Macro pins: VDD VSS SN VRST VCM PD, the phase inputs, OUTP OUTN.
* Wire-load capacitors are ESTIMATES (no layout yet): about 0.1 fF per um of metal over the
* lengths noted beside each.
.include spice/gf_core.spice

* gf_front: the pixel (reset, source follower, column sink, clamp capacitor and switch) with
* its column line and X wiring
.subckt gf_front VDD VSS SN VRST RSTB COL VBN X CLAMP VCM
xpix VDD VSS SN VRST RSTB COL VBN X CLAMP VCM gf_pixel
* column line from the pixel to the clamp capacitor, ~200 um
cw_col COL VSS 20f
* X, clamp capacitor to the accumulator's S1 switch, ~30 um
cw_x X VSS 3f
.ends gf_front

* gf_out: the flip-around output: hold capacitors and switches (gf_fa), OTA #2 and CMFB #2
.subckt gf_out VDD VSS ACCP ACCN OUTP OUTN FTRK FHLD VCM PD CB1 CB2 VBN VBP VCN VCP
xfa VDD VSS ACCP ACCN fainp fainn OUTP OUTN FTRK FHLD VCM PD gf_fa
xota2 VDD VSS fainp fainn OUTP OUTN VBN VBP VCN VCP vcmfb2 gf_ota
xcmfb2 VDD VSS OUTP OUTN VCM VBN vcmfb2 CB1 CB2 PD gf_cmfb
* accumulator outputs to the flip-around, ~100 um each
cw_accp ACCP VSS 10f
cw_accn ACCN VSS 10f
* OTA #2's inputs, ~30 um each
cw_fainp fainp VSS 3f
cw_fainn fainn VSS 3f
.ends gf_out

.subckt gf_channel VDD VSS SN VRST VCM PD RSTB CLAMP ARST S1 S2 SGN CA1 CA2 CB1 CB2 FTRK FHLD
+ OUTP OUTN
* bias: beta multiplier with start-up; PD clamps every bias node
xbias VDD VSS PD vbn vbp vcn vcp gf_bias
xfront VDD VSS SN VRST RSTB col vbn x CLAMP VCM gf_front
* accumulator core: gf_acc + OTA #1 + CMFB #1
xcore VDD VSS x VCM accp accn S1 S2 SGN ARST CA1 CA2 PD vbn vbp vcn vcp gf_core
xout VDD VSS accp accn OUTP OUTN FTRK FHLD VCM PD CB1 CB2 vbn vbp vcn vcp gf_out
.ends gf_channel
