* startup: gf_bias start-up from the all-zero state (supply ramp) and from power-down release
*
* Figures: t_start_a_us (supply ramp 0 -> vdd in 1 us, PD low, uic from zero), t_start_b_us (PD held
* high 5 us with VDD up, then released), t_start_us = the worse (locked row: <= 5 us; plan 4.5: start
* <= 1 us, settle <= 2 us), i_unit_ua (reference-branch current, settled), i_mirror_n_ua and
* i_mirror_p_ua (cascoded NMOS and PMOS mirror units, settled), i_bias_ua (gf_bias supply current
* with start-up, settled), i_pd_bias_ua (gf_bias supply current with PD held, from the transient).
* Each t_start is the time from the ramp's end (or PD release) until all three probe currents stay
* within 1 % of their values at 25 us (20 us or more after the event), found from the last sample
* outside the band (vector arithmetic, so nothing here can fail).
*
* gf_bias sizes and their reasons (the netlist drops the schematic's texts):
*  M1 nfet W=2 L=1 diode: VBN is its gate at 5 uA (bias contract). M2a-d: four such units (M = 4),
*   separate instances for their own mismatch draws. R1 res_high_po 0.35 x 13.5 um (~14.5 kOhm):
*   I R1 = VGS1 - VGS2, 5.0 uA in M1 at tt (res_high_po, not res_xhigh_po: tool-notes).
*  M3, M4 pfet W=4 L=1: 1:1 mirror; M4 diode, VBP is its gate at 5 uA (contract).
*  VCN branch at 1/4 unit (1.25 uA): M5a-d four M4 units in series (same density as the unit),
*   M6a-d four NMOS cascode units (W=2 L=0.5) in series = a cascode replica at unit density,
*   R2 0.35 x 250 um: 1.25 uA x R2 sets the NMOS mirror Vds to Vdsat + ~0.1 V; I x R tracks Vov.
*  VCP branch at 1/4 unit: M7a-d four M1 units in series, M8a-d four PMOS cascode units
*   (W=4 L=0.5) in series, R3 0.35 x 300 um: PMOS mirror |Vds| = Vdsat + ~0.1 V.
*  Start-up, no current once started: sense node S is pulled to VCN by Msl (gate VCP) while the
*   core is at zero (VCP high, VCN low), which turns on the injector Mj (PMOS into VBN). Once the
*   core runs, VCP < VCN at every corner, Msl is off and Msu (a 0.42/1 copy of M4) holds S at VDD
*   with leakage only. Mj and Mjs are W=1 L=0.5 so that VBN rises fast at ss_cold.
*   PD: Mjs (series switch) opens the injector, Mss opens the sense path and
*   Msf forces S to VDD (started), so nothing fights the PD clamps Mc1-Mc4.
*
* Bench loads: 1 pF on VBN and VBP and 0.5 pF on VCN and VCP stand for the channel's mirror gates
* and wiring (an estimate, larger than the first-cut cells' gate area).
*
* Run: signoff sim signoff/channel.toml startup --corner CORNER --samples 0

* ---------- case (a): all-zero state, supply ramp 0 -> vdd in 1 us, PD low ----------
Vdda vdda 0 PWL(0 0 1u {vdd})
Vpda pda 0 0
Xa vdda 0 pda vbna vbpa vcna vcpa gf_bias
* probe supply, separate so that Vdda carries gf_bias alone
Vpra vpra 0 PWL(0 0 1u {vdd})
Vdra vdra 0 PWL(0 0 1u {vdd/2})
* reference-branch replica: a unit nfet with VGS = VDS = VBN, i.e. M1's current
Erefa erefa 0 vbna 0 1
Vmra erefa drefa 0
XPra drefa vbna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascoded NMOS mirror unit (mirror W=2 L=1 on VBN, cascode W=2 L=0.5 on VCN), output at vdd/2
Vmna vdra dna 0
XPna2 dna vcna sna 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPna1 sna vbna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascoded PMOS mirror unit (mirror W=4 L=1 on VBP, cascode W=4 L=0.5 on VCP), output at vdd/2
XPpa1 spa vbpa vpra vpra sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPpa2 dpa vcpa spa vpra sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmpa dpa vdra 0
* channel load estimate
Cla1 vbna 0 1p
Cla2 vbpa vdda 1p
Cla3 vcna 0 0.5p
Cla4 vcpa vdda 0.5p

* ---------- case (b): VDD up, PD high until 5 us, then released ----------
Vddb vddb 0 {vdd}
Vpdb pdb 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Xb vddb 0 pdb vbnb vbpb vcnb vcpb gf_bias
Vprb vprb 0 {vdd}
Vdrb vdrb 0 {vdd/2}
Erefb erefb 0 vbnb 0 1
Vmrb erefb drefb 0
XPrb drefb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmnb vdrb dnb 0
XPnb2 dnb vcnb snb 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPnb1 snb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPpb1 spb vbpb vprb vprb sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPpb2 dpb vcpb spb vprb sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmpb dpb vdrb 0
Clb1 vbnb 0 1p
Clb2 vbpb vddb 1p
Clb3 vcnb 0 0.5p
Clb4 vcpb vddb 0.5p

.save i(Vmra) i(Vmna) i(Vmpa) i(Vdda) i(Vmrb) i(Vmnb) i(Vmpb) i(Vddb)
.tran 2n 25u 0 2n uic

.control
run
* probe currents (A, positive)
let ira = i(Vmra)
let ina = i(Vmna)
let ipa = i(Vmpa)
let irb = i(Vmrb)
let inb = i(Vmnb)
let ipb = i(Vmpb)
let last = length(time) - 1
let fra = ira[last]
let fna = ina[last]
let fpa = ipa[last]
let frb = irb[last]
let fnb = inb[last]
let fpb = ipb[last]
* 1 where any probe of a case is outside +-1 % of its final value
let bada = (abs(ira - fra) gt 0.01*abs(fra)) + (abs(ina - fna) gt 0.01*abs(fna)) + (abs(ipa - fpa) gt 0.01*abs(fpa))
let badb = (abs(irb - frb) gt 0.01*abs(frb)) + (abs(inb - fnb) gt 0.01*abs(fnb)) + (abs(ipb - fpb) gt 0.01*abs(fpb))
let ta = vecmax(time*(bada gt 0))
let tb = vecmax(time*(badb gt 0))
let t_start_a_us = (ta - 1e-6)*1e6
let t_start_b_us = (tb - 5e-6)*1e6
let t_start_us = t_start_a_us
if t_start_b_us > t_start_a_us
  let t_start_us = t_start_b_us
end
let i_unit_ua = fra*1e6
let i_mirror_n_ua = fna*1e6
let i_mirror_p_ua = fpa*1e6
let ibias = -i(Vdda)
let i_bias_ua = ibias[last]*1e6
let ipdv = -i(Vddb)
let win = (time ge 4e-6)*(time le 4.9e-6)
let i_pd_bias_ua = mean(ipdv*win)/mean(win)*1e6
echo "t_start_a_us = $&t_start_a_us"
echo "t_start_b_us = $&t_start_b_us"
echo "t_start_us = $&t_start_us"
echo "i_unit_ua = $&i_unit_ua"
echo "i_mirror_n_ua = $&i_mirror_n_ua"
echo "i_mirror_p_ua = $&i_mirror_p_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_pd_bias_ua = $&i_pd_bias_ua"
.endc
.end
