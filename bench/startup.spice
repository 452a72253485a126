gayfeather-cms startup: gf_bias from the all-zero state (supply ramp) and from PD release
* t_start: until all three probe currents stay within 1 % of their values at 25 us
* bench loads on the bias nodes: the channel's mirror gates and wiring, an estimate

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
* one thread: ngspice's OpenMP default is two
set num_threads=1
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
* probe currents over their settled values, for the datasheet's wake-up plot
let nra = ira / fra
let nna = ina / fna
let npa = ipa / fpa
let nrb = irb / frb
let nnb = inb / fnb
let npb = ipb / fpb
wrdata startup.dat nra nna npa nrb nnb npb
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
