* fixture.spice: the channel's bench surroundings, included by the channel, frame, wakeup and pd
* decks (each deck adds its own PD, START and charge stimulus, and its measures).
*   - supplies from the corner's {vdd}; VCM = VDD/2; VRST = 1.3 V (host references)
*   - the sensor (bench/sensor.spice) on SN, its HV at VRST + 18 V
*   - gf_seq, the real sequencer RTL, in ngspice's d_cosim with Icarus, clocked at 16 MHz
*   - the ADC's 1 pF sampling load on each output
* The deck must define the analog sources `vpd pd_a 0 ...` (1 = power-down) and
* `vstart start_a 0 ...`, and the sensor's charge source (see bench/sensor.spice).
* Charge on the floating nodes (X, the Cs plates, the summing nodes) is kept only as well as
* the solver's tolerance: at reltol 1e-4 (90 uV on a 0.9 V node at every step) the frames'
* before-sums moved by several mV from frame to frame; 1e-5 here (design notes).
.option reltol=1e-5
.include spice/gf_channel.spice
.include bench/sensor.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrst vrst 0 1.3
vhv hv 0 19.3

* the channel: every analog block on transistors
xch vdd 0 sn vrst vcm pd rstb clamp arst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld outp outn gf_channel
* ADC sampling loads (1 pF each, the specification's)
cadcp outp 0 1p
cadcn outn 0 1p

* 16 MHz master clock; rst_n held high (the sequencer's reset comes from PD here)
vclk clk_a 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
vrstn rstn_a 0 {vdd}
* PD drives the macro's pin and the sequencer alike
epd pd 0 pd_a 0 1

* in_low = in_high: a band between them reads as X, and 0 -> X -> 1 is two posedges in Verilog
.model adc_seq adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model dac_seq dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n
.model gf_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/gf_seq_cosim.vvp"]
aseqin [clk_a rstn_a pd_a start_a] [clk_d rstn_d pd_d start_d] adc_seq
* vector order: the first node of a bracketed list is the vector's most significant bit
aseq [clk_d rstn_d pd_d start_d]
+ [rstb_d clamp_d arst_d s1_d s2_d sgn_d ca1_d ca2_d cb1_d cb2_d ftrk_d fhld_d ready_d valid_d]
+ gf_seq_model
aseqout [rstb_d clamp_d arst_d s1_d s2_d sgn_d ca1_d ca2_d cb1_d cb2_d ftrk_d fhld_d ready_d valid_d]
+ [rstb clamp arst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld ready valid] dac_seq
