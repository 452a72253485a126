* gf_core: the accumulator core of gayfeather-cms, hand-written SPICE above the leaves.
* It holds gf_acc (Cs, Cf, switches, SGN chopper), OTA #1 (gf_ota) and its SC CMFB (gf_cmfb #1):
* the part that `make core` will draw. Leaves come from xschem (build/xschem/*.spice).
*
* Wire-load capacitors below are ESTIMATES for the not-yet-drawn routing between the leaves
* (about 0.1 fF/um of metal 2 over ~50 um); they go once gf_core is drawn and extracted.
.subckt gf_core VDD VSS X VCM ACCP ACCN S1 S2 SGN ARST CA1 CA2 PD VBN VBP VCN VCP
* accumulator leaf: its chopper joins the summing nodes to OINP/OINN and ACCP/ACCN to OOUTP/OOUTN
xacc VDD VSS X VCM ACCP ACCN oinp oinn ooutp ooutn S1 S2 SGN ARST gf_acc
* OTA #1 (folded cascode) and its switched-capacitor common-mode feedback
xota1 VDD VSS oinp oinn ooutp ooutn VBN VBP VCN VCP vcmfb1 gf_ota
xcmfb1 VDD VSS ooutp ooutn VCM VBN vcmfb1 CA1 CA2 PD gf_cmfb
* wire-load estimates (see above): OTA inputs and outputs to the accumulator's switches
cw_inp oinp VSS 5f
cw_inn oinn VSS 5f
cw_outp ooutp VSS 5f
cw_outn ooutn VSS 5f
.ends gf_core
