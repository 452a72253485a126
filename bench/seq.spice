* gf_seq in d_cosim (Icarus) on a 16 MHz clock; PD drives the macro pin and the sequencer.
* rst_n held high: reset comes from PD
* clock as a sine read at mid-rail: rises at 31.76 ns + n 62.5 ns, late by at most one time step;
* a pulse's four breakpoints a tick cost the decks a quarter of their time
vclk clk_a 0 sin({vdd/2} {vdd/2} 16meg 16.135n 0 -90)
vrstn rstn_a 0 {vdd}
epd pd 0 pd_a 0 1

* in_low = in_high: a band between them reads as X, and 0 -> X -> 1 is two posedges in Verilog
.model adc_seq adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model dac_seq dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n
.model gf_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/gf_seq_cosim.vvp"]
aseqin [clk_a rstn_a pd_a start_a] [clk_d rstn_d pd_d start_d] adc_seq
* vector order: the first node of a bracketed list is the vector's most significant bit
aseq [clk_d rstn_d pd_d start_d]
+ [rstb_d clamp_d arst_d prst_d s1_d s2_d sgn_d ca1_d ca2_d cb1_d cb2_d ftrk_d fhld_d ready_d valid_d]
+ gf_seq_model
aseqout [rstb_d clamp_d arst_d prst_d s1_d s2_d sgn_d ca1_d ca2_d cb1_d cb2_d ftrk_d fhld_d ready_d valid_d]
+ [rstb clamp arst prst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld ready valid] dac_seq
