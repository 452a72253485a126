* switch: on-resistance and off-state leakage of the pixel's, the flip-around's and the CMFB's
* mid-rail switches over VCM +- 0.3 V; gf_acc's own are in switch_acc.
* Ron = drop across each TG / current in its path (far end at V + 10 mV, near end at V).
*   clamp  CLAMP = 1: X -> clamp TG -> VCM                                    (bar 10 kOhm)
*   ch     FTRK = FHLD = 1: ACCx -> track TG -> Ch -> hold TG -> OUTx; unity-gain TG INx -> OUTy
*   cmfb   C1 = C2 = 1: VCM -> TG -> Cr -> TG -> OUTx; two equal TGs, each half the pair
*   park   PD = 1: OUTx -> park TG -> VCM (power-down only; printed, not in the worst)
* Leakage, the integrating node held by an ammeter: X (clamp off, S1 off; on Ccl + Cs),
* CH (hold; on Ch), SN (reset pfet off, SN at VRST + 40 mV; on C_SN); drift over a 21 us frame.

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
Xlx vdd 0 lx vcm lx_accp lx_accn vcm vcm vcm vcm off on off off off gf_acc
Vlx nv lx 0
* SN: the pixel above, reset pfet off, SN at VRST + 40 mV
* CH: hold, outputs at V, ACC inputs at VCM, OTA #2 inputs (Ch plates) at VCM
Xlh vdd 0 vcm vcm lh_inp lh_inn nv nv off on vcm off gf_fa
Vlh_ip vcm lh_inp 0
Vlh_in vcm lh_inn 0

* gmin 1e-15 (default 1e-12 S puts ~1 pA per junction on these nodes, more than the devices leak cold)
.option gmin=1e-15
.dc Vv {vdd/2-0.3} {vdd/2+0.3+1e-6} 0.05
.save all

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
* on-resistances in kOhm, each a vector over V
let ipc = abs(i(vpc_x))
let r_clamp = (v(pc_x) - v(pc_vcm)) / ipc / 1e3
* Ch path: track TG, hold TG, unity-gain TG
let ifa = abs(i(vf_ap))
let r_trk = (v(f_accp) - v(xf.hp)) / ifa / 1e3
let r_hld = (v(xf.hp) - v(f_outp)) / ifa / 1e3
let r_ug = 10m / abs(i(vf_in)) / 1e3
* compare with ge and lt, since ngspice reads < as an input redirection and skips the line
let r_ch = r_trk
let r_ch = r_ch * (r_ch ge r_hld) + r_hld * (r_ch lt r_hld)
let r_ch = r_ch * (r_ch ge r_ug) + r_ug * (r_ch lt r_ug)
let r_park = 10m / abs(i(vk_op)) / 1e3
* CMFB: half of the two equal TGs in series
let r_cmfb = 0.5 * 10m / abs(i(vc_op)) / 1e3
let ron_clamp_kohm = vecmax(r_clamp)
let ron_ch_kohm = vecmax(r_ch)
let ron_cmfb_kohm = vecmax(r_cmfb)
let ron_park_kohm = vecmax(r_park)
let rlist = vector(3)
let rlist[0] = ron_clamp_kohm
let rlist[1] = ron_ch_kohm
let rlist[2] = ron_cmfb_kohm
let ron_max_kohm = vecmax(rlist)
* off-state leakage in pA (magnitudes), worst over the sweep
let ilx = vecmax(abs(i(vlx))) * 1e12
let lh = vector(2)
let lh[0] = vecmax(abs(i(vlh_ip)))
let lh[1] = vecmax(abs(i(vlh_in)))
let ilh = vecmax(lh) * 1e12
let ilsn = vecmax(abs(i(vlp_sn))) * 1e12
let ioff_x_pa = ilx
let ioff_ch_pa = ilh
let ioff_sn_pa = ilsn
let lm = vector(2)
let lm[0] = ilx
let lm[1] = ilh
let ioff_max_pa = vecmax(lm)
let drift_x_mv = ilx * 1e-12 * 21e-6 / 4.25e-12 * 1e3
let drift_ch_mv = ilh * 1e-12 * 21e-6 / 500e-15 * 1e3
let drift_sn_mv = ilsn * 1e-12 * 21e-6 / 12e-15 * 1e3
let dm = vector(2)
let dm[0] = drift_x_mv
let dm[1] = drift_ch_mv
let drift_max_mv = vecmax(dm)
echo "ron_clamp_kohm = $&ron_clamp_kohm"
echo "ron_ch_kohm = $&ron_ch_kohm"
echo "ron_cmfb_kohm = $&ron_cmfb_kohm"
echo "ron_park_kohm = $&ron_park_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ioff_x_pa = $&ioff_x_pa"
echo "ioff_ch_pa = $&ioff_ch_pa"
echo "ioff_sn_pa = $&ioff_sn_pa"
echo "ioff_max_pa = $&ioff_max_pa"
echo "drift_x_mv = $&drift_x_mv"
echo "drift_ch_mv = $&drift_ch_mv"
echo "drift_sn_mv = $&drift_sn_mv"
echo "drift_max_mv = $&drift_max_mv"
.endc
.end
