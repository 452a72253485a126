* gf_out: the flip-around output, drawn as one cell: gf_fa, OTA #2 and CMFB #2.
* O2P/O2N: OTA #2's outputs, joined to OUTP/OUTN in gf_channel (the loop benches' break);
* I2P/I2N (OTA #2's inputs) and CF2 (CMFB #2's node): test pins, as in gf_core.
.subckt gf_out VDD VSS ACCP ACCN OUTP OUTN FTRK FHLD VCM PD CB1 CB2 VBN VBP VCN VCP
+ O2P O2N I2P I2N CF2
xfa VDD VSS ACCP ACCN I2P I2N OUTP OUTN FTRK FHLD VCM PD gf_fa
xota2 VDD VSS I2P I2N O2P O2N VBN VBP VCN VCP CF2 gf_ota
xcmfb2 VDD VSS OUTP OUTN VCM VBN CF2 CB1 CB2 PD gf_cmfb
.ends gf_out
