* gf_channel_pair: two macros stepped at the pixel pitch, this one (A) and its left neighbour (B).
.include spice/gf_channel.spice

.subckt gf_channel_pair VDD VSS SN_A VRST_A VCM_A PD_A RSTB_A CLAMP_A ARST_A PRST_A S1_A S2_A
+ SGN_A CA1_A CA2_A CB1_A CB2_A FTRK_A FHLD_A OUTP_A OUTN_A SN_B VRST_B VCM_B PD_B RSTB_B CLAMP_B
+ ARST_B PRST_B S1_B S2_B SGN_B CA1_B CA2_B CB1_B CB2_B FTRK_B FHLD_B OUTP_B OUTN_B
xa VDD VSS SN_A VRST_A VCM_A PD_A RSTB_A CLAMP_A ARST_A PRST_A S1_A S2_A SGN_A CA1_A CA2_A CB1_A
+ CB2_A FTRK_A FHLD_A OUTP_A OUTN_A gf_channel
xb VDD VSS SN_B VRST_B VCM_B PD_B RSTB_B CLAMP_B ARST_B PRST_B S1_B S2_B SGN_B CA1_B CA2_B CB1_B
+ CB2_B FTRK_B FHLD_B OUTP_B OUTN_B gf_channel
.ends gf_channel_pair
