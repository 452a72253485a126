* switch: on-resistance and off-state leakage of every mid-rail switch class, in the real cells
*
* One .dc sweep of V over VCM +- 0.3 V. Each switch class is measured in its own instance of the
* real cell, its controls set so that one DC path runs through the switches under test: the far
* end at V + 10 mV, the near end at V, every internal node read by name, so each TG's
* Ron = (drop across it) / (current in the path), both terminals at ~V, gates at 0 / VDD.
*   clamp   gf_pixel, CLAMP = 1: X -> clamp TG -> VCM                                  (bar 10 kOhm)
*   cs      gf_acc,  S1 = S2 = 1, SGN = 0 and 1: X -> S1 -> plate A -> S2 -> SUMx -> chopper -> OINx,
*           and VCM -> S1 -> plate B -> S2 -> SUMx -> chopper -> OINx                 (bar 20 kOhm)
*   loop    gf_acc,  ARST = 1, SGN = 0 and 1: OOUTx -> out chopper -> ACCx -> ARST -> SUMx -> in chopper
*           -> OINx (the switches in OTA #1's loops; no bar in the plan, designed <= 10 kOhm)
*   ch      gf_fa,   FTRK = FHLD = 1: ACCx -> track TG -> Ch plate -> hold TG -> OUTx, and the
*           unity-gain TG INx -> OUTy                                                 (bar 20 kOhm)
*   cmfb    gf_cmfb, C1 = C2 = 1: VCM -> phase-1 TG -> Cr plate -> phase-2 TG -> OUTx; the two TGs
*           are the same size, so each is half the pair (no inner node is named: the cell is
*           another designer's)                                                        (bar 20 kOhm)
*   park    gf_fa,   PD = 1: OUTx -> park TG -> VCM (power-down only; printed, not in the worst)
* ron_max_kohm is the worst of clamp, cs, loop, ch and cmfb.
*
* Off-state leakage (switches off; the node that integrates it held at its operating level by
* an ammeter, the far ends swept over VCM +- 0.3 V):
*   X      gf_pixel (CLAMP = 0) and gf_acc (S1 = 0, plate A on SUMP at VCM) share X      -> on Ccl + Cs
*   SUM    gf_acc, S1 = 1 (plate A at V), S2 = ARST = 0, OTA outputs at V, OINx at VCM,
*          SGN = 0 and 1: current into the summing node (virtual ground)              -> on Cf
*   CH     gf_fa hold (FHLD = 1): outputs at V, ACCx at VCM, INx at VCM                -> on Ch
*   SN     gf_pixel reset pfet off (RSTB = 1), SN at VRST + 40 mV (3000 e)             -> on C_SN
* ioff_max_pa is the worst magnitude over X, SUM and CH; drift_*_mv is that current over a 21 us
* frame on the node's capacitance (X: 4.25 pF, SUM: Cf 300 fF, CH: Ch 500 fF, SN: 12 fF); bar < 1 mV.
*
* Sizes under test (reasons beside each device in the .sch):
*   clamp TG lvt n 2/0.15 + p 4/0.35; Cs-path and Ch-path TGs n 1/0.15 + p 2/0.35 (least area that
*   meets 20 kOhm at ss 1.62 V -40 C); chopper and ARST TGs n 2/0.15 + p 4/0.35 (in OTA #1's loops);
*   park TGs n 0.42/0.15 + p 1/0.35.

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vrst vrst 0 1.3
Von on 0 {vdd}
Voff off 0 0
* swept level V and V + 10 mV
Vv nv 0 {vdd/2}
Vd nvd nv 10m

* ---------------- on-resistance ----------------
* clamp: X at V + 10 mV through an ammeter, the pixel's VCM pin at V
Xpc vdd 0 pc_sn vrst off pc_col off pc_x on pc_vcm gf_pixel
Vpc_col pc_col 0 0.6
Vpc_x nvd pc_x 0
Vpc_m pc_vcm nv 0

* Cs path, SGN = 0: X -> MS1A -> pa -> MS20A -> SUMP -> MCI0P -> OINP; VCM -> MS1B -> pb -> MS20B -> SUMN -> MCI0N -> OINN
Xa0 vdd 0 a0_x a0_vcm a0_accp a0_accn a0_oinp a0_oinn a0_ooutp a0_ooutn on on off off gf_acc
Va0_x nvd a0_x 0
Va0_m nvd a0_vcm 0
Va0_ip a0_oinp nv 0
Va0_in a0_oinn nv 0
Va0_op a0_ooutp nv 0
Va0_on a0_ooutn nv 0
* Cs path, SGN = 1: X -> MS1A -> pa -> MS21A -> SUMN -> MCI1N -> OINP; VCM -> MS1B -> pb -> MS21B -> SUMP -> MCI1P -> OINN
Xa1 vdd 0 a1_x a1_vcm a1_accp a1_accn a1_oinp a1_oinn a1_ooutp a1_ooutn on on on off gf_acc
Va1_x nvd a1_x 0
Va1_m nvd a1_vcm 0
Va1_ip a1_oinp nv 0
Va1_in a1_oinn nv 0
Va1_op a1_ooutp nv 0
Va1_on a1_ooutn nv 0
* OTA-loop switches, SGN = 0: OOUTN -> MCO0P -> ACCP -> MRSP -> SUMP -> MCI0P -> OINP (and the N side)
Xr0 vdd 0 r0_x vcm r0_accp r0_accn r0_oinp r0_oinn r0_ooutp r0_ooutn off off off on gf_acc
Vr0_x r0_x vcm 0
Vr0_op nvd r0_ooutp 0
Vr0_on nvd r0_ooutn 0
Vr0_ip r0_oinp nv 0
Vr0_in r0_oinn nv 0
* OTA-loop switches, SGN = 1: OOUTP -> MCO1P -> ACCP -> MRSP -> SUMP -> MCI1P -> OINN (and the N side)
Xr1 vdd 0 r1_x vcm r1_accp r1_accn r1_oinp r1_oinn r1_ooutp r1_ooutn off off on on gf_acc
Vr1_x r1_x vcm 0
Vr1_op nvd r1_ooutp 0
Vr1_on nvd r1_ooutn 0
Vr1_ip r1_oinp nv 0
Vr1_in r1_oinn nv 0

* Ch path: ACCP -> MTP -> hp -> MHP -> OUTP, INN -> MUP -> OUTP (and the N side)
Xf vdd 0 f_accp f_accn f_inp f_inn f_outp f_outn on on vcm off gf_fa
Vf_ap nvd f_accp 0
Vf_an nvd f_accn 0
Vf_ip nvd f_inp 0
Vf_in nvd f_inn 0
Vf_op f_outp nv 0
Vf_on f_outn nv 0
* park (PD = 1): OUTP -> MPKP -> VCM
Xk vdd 0 vcm vcm k_inp k_inn k_outp k_outn off off k_vcm on gf_fa
Vk_op nvd k_outp 0
Vk_on nvd k_outn 0
Vk_m k_vcm nv 0

* CMFB refresh TGs: C1 = C2 = 1, VCM -> TG (phase 1) -> Cr -> TG (phase 2) -> OUTP / OUTN
Xc vdd 0 c_outp c_outn c_vcm nv nv on on off gf_cmfb
Vc_m nvd c_vcm 0
Vc_op c_outp nv 0
Vc_on c_outn nv 0

* ---------------- off-state leakage ----------------
* X: clamp off and S1 off; plate A on SUMP (S2 = 1, SGN = 0) held at VCM; X swept
Xlp vdd 0 lp_sn vrst on lp_col off lx off vcm gf_pixel
Vlp_col lp_col 0 0.6
Vlp_sn lp_sn 0 1.34
Xlx vdd 0 lx vcm lx_accp lx_accn vcm vcm vcm vcm off on off off gf_acc
Vlx nv lx 0
* SN: the pixel above, reset pfet off, SN at VRST + 40 mV
* SUM: S1 = 1 (plate A at X = V), S2 = ARST = 0, OTA outputs at V, OTA inputs (summing nodes) at VCM
Xls0 vdd 0 nv vcm ls0_accp ls0_accn ls0_ip ls0_in nv nv on off off off gf_acc
Vls0_ip vcm ls0_ip 0
Vls0_in vcm ls0_in 0
Xls1 vdd 0 nv vcm ls1_accp ls1_accn ls1_ip ls1_in nv nv on off on off gf_acc
Vls1_ip vcm ls1_ip 0
Vls1_in vcm ls1_in 0
* CH: hold, outputs at V, ACC inputs at VCM, OTA #2 inputs (Ch plates) at VCM
Xlh vdd 0 vcm vcm lh_inp lh_inn nv nv off on vcm off gf_fa
Vlh_ip vcm lh_inp 0
Vlh_in vcm lh_inn 0

* gmin 1e-15 (default 1e-12 S puts ~1 pA per junction on these nodes, more than the devices leak cold)
.option gmin=1e-15
.dc Vv {vdd/2-0.3} {vdd/2+0.3+1e-6} 0.05
.save all

.control
run
* on-resistances in kOhm, each a vector over V
let ipc = abs(i(vpc_x))
let r_clamp = (v(pc_x) - v(pc_vcm)) / ipc / 1e3
let i0a = abs(i(va0_x))
let i0b = abs(i(va0_m))
let r_s1a = (v(a0_x) - v(xa0.pa)) / i0a / 1e3
let r_s20a = (v(xa0.pa) - v(xa0.sump)) / i0a / 1e3
let r_s1b = (v(a0_vcm) - v(xa0.pb)) / i0b / 1e3
let r_s20b = (v(xa0.pb) - v(xa0.sumn)) / i0b / 1e3
let i1a = abs(i(va1_x))
let i1b = abs(i(va1_m))
let r_s21a = (v(xa1.pa) - v(xa1.sumn)) / i1a / 1e3
let r_s21b = (v(xa1.pb) - v(xa1.sump)) / i1b / 1e3
let r_cs = r_s1a
let r_cs = r_cs * (r_cs >= r_s20a) + r_s20a * (r_cs < r_s20a)
let r_cs = r_cs * (r_cs >= r_s1b) + r_s1b * (r_cs < r_s1b)
let r_cs = r_cs * (r_cs >= r_s20b) + r_s20b * (r_cs < r_s20b)
let r_cs = r_cs * (r_cs >= r_s21a) + r_s21a * (r_cs < r_s21a)
let r_cs = r_cs * (r_cs >= r_s21b) + r_s21b * (r_cs < r_s21b)
* loop switches: output chopper, ARST, input chopper (both chopper states)
let ir0 = abs(i(vr0_on))
let ir1 = abs(i(vr1_op))
let r_co0 = (v(r0_ooutn) - v(r0_accp)) / ir0 / 1e3
let r_rs0 = (v(r0_accp) - v(xr0.sump)) / ir0 / 1e3
let r_ci0 = (v(xr0.sump) - v(r0_oinp)) / ir0 / 1e3
let r_co1 = (v(r1_ooutp) - v(r1_accp)) / ir1 / 1e3
let r_ci1 = (v(xr1.sump) - v(r1_oinn)) / ir1 / 1e3
let r_loop = r_co0
let r_loop = r_loop * (r_loop >= r_rs0) + r_rs0 * (r_loop < r_rs0)
let r_loop = r_loop * (r_loop >= r_ci0) + r_ci0 * (r_loop < r_ci0)
let r_loop = r_loop * (r_loop >= r_co1) + r_co1 * (r_loop < r_co1)
let r_loop = r_loop * (r_loop >= r_ci1) + r_ci1 * (r_loop < r_ci1)
* Ch path: track TG, hold TG, unity-gain TG
let ifa = abs(i(vf_ap))
let r_trk = (v(f_accp) - v(xf.hp)) / ifa / 1e3
let r_hld = (v(xf.hp) - v(f_outp)) / ifa / 1e3
let r_ug = 10m / abs(i(vf_in)) / 1e3
let r_ch = r_trk
let r_ch = r_ch * (r_ch >= r_hld) + r_hld * (r_ch < r_hld)
let r_ch = r_ch * (r_ch >= r_ug) + r_ug * (r_ch < r_ug)
let r_park = 10m / abs(i(vk_op)) / 1e3
* CMFB: half of the two equal TGs in series
let r_cmfb = 0.5 * 10m / abs(i(vc_op)) / 1e3
let ron_clamp_kohm = vecmax(r_clamp)
let ron_cs_kohm = vecmax(r_cs)
let ron_loop_kohm = vecmax(r_loop)
let ron_ch_kohm = vecmax(r_ch)
let ron_cmfb_kohm = vecmax(r_cmfb)
let ron_park_kohm = vecmax(r_park)
let rlist = vector(5)
let rlist[0] = ron_clamp_kohm
let rlist[1] = ron_cs_kohm
let rlist[2] = ron_loop_kohm
let rlist[3] = ron_ch_kohm
let rlist[4] = ron_cmfb_kohm
let ron_max_kohm = vecmax(rlist)
* off-state leakage in pA (magnitudes), worst over the sweep
let ilx = vecmax(abs(i(vlx))) * 1e12
let ll = vector(4)
let ll[0] = vecmax(abs(i(vls0_ip)))
let ll[1] = vecmax(abs(i(vls0_in)))
let ll[2] = vecmax(abs(i(vls1_ip)))
let ll[3] = vecmax(abs(i(vls1_in)))
let ils = vecmax(ll) * 1e12
let lh = vector(2)
let lh[0] = vecmax(abs(i(vlh_ip)))
let lh[1] = vecmax(abs(i(vlh_in)))
let ilh = vecmax(lh) * 1e12
let ilsn = vecmax(abs(i(vlp_sn))) * 1e12
let ioff_x_pa = ilx
let ioff_sum_pa = ils
let ioff_ch_pa = ilh
let ioff_sn_pa = ilsn
let lm = vector(3)
let lm[0] = ilx
let lm[1] = ils
let lm[2] = ilh
let ioff_max_pa = vecmax(lm)
let drift_x_mv = ilx * 1e-12 * 21e-6 / 4.25e-12 * 1e3
let drift_sum_mv = ils * 1e-12 * 21e-6 / 300e-15 * 1e3
let drift_ch_mv = ilh * 1e-12 * 21e-6 / 500e-15 * 1e3
let drift_sn_mv = ilsn * 1e-12 * 21e-6 / 12e-15 * 1e3
let dm = vector(3)
let dm[0] = drift_x_mv
let dm[1] = drift_sum_mv
let dm[2] = drift_ch_mv
let drift_max_mv = vecmax(dm)
echo "ron_clamp_kohm = $&ron_clamp_kohm"
echo "ron_cs_kohm = $&ron_cs_kohm"
echo "ron_loop_kohm = $&ron_loop_kohm"
echo "ron_ch_kohm = $&ron_ch_kohm"
echo "ron_cmfb_kohm = $&ron_cmfb_kohm"
echo "ron_park_kohm = $&ron_park_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ioff_x_pa = $&ioff_x_pa"
echo "ioff_sum_pa = $&ioff_sum_pa"
echo "ioff_ch_pa = $&ioff_ch_pa"
echo "ioff_sn_pa = $&ioff_sn_pa"
echo "ioff_max_pa = $&ioff_max_pa"
echo "drift_x_mv = $&drift_x_mv"
echo "drift_sum_mv = $&drift_sum_mv"
echo "drift_ch_mv = $&drift_ch_mv"
echo "drift_sn_mv = $&drift_sn_mv"
echo "drift_max_mv = $&drift_max_mv"
.endc
.end
