* gf_core: the accumulator core (gf_acc, OTA #1, CMFB #1), drawn as one cell.
* O1P/O1N: OTA #1's outputs; L1P/L1N: the loads they drive (output chopper, CMFB #1), joined in
* gf_channel, so the loop benches break every loop of OTA #1 there, drawn or not.
* I1P/I1N (OTA #1's inputs) and CF1 (CMFB #1's node): test pins, open in gf_channel; the loop and
* noise benches hold their DC through them (1 GOhm), which no port-only bench could otherwise.
.subckt gf_core VDD VSS X VCM ACCP ACCN S1 S2 SGN ARST PRST CA1 CA2 PD VBN VBP VCN VCP
+ O1P O1N L1P L1N I1P I1N CF1
xacc VDD VSS X VCM ACCP ACCN I1P I1N L1P L1N S1 S2 SGN ARST PRST gf_acc
xota1 VDD VSS I1P I1N O1P O1N VBN VBP VCN VCP CF1 gf_ota
xcmfb1 VDD VSS L1P L1N VCM VBN CF1 CA1 CA2 PD gf_cmfb
.ends gf_core
