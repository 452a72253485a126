* switch_acc: gf_acc's switches alone, on-resistance and off-state leakage over VCM +- 0.3 V
* Ron = drop across each TG / current in its path (far end at V + 10 mV, near end at V).
*   cs    S1 = S2 = 1, SGN = 0 and 1: X and VCM through S1, a plate and S2 to SUMx and the chopper
*   loop  ARST = 1, SGN = 0 and 1: output chopper, ARST, input chopper (OTA #1's loops)
*   prst  PRST = S2 = 1, SGN = 0: VCM through each plate's reset TG, S2 and the input chopper to OINx;
*         the drop is taken across the reset TG alone
* SUM leakage: S1 = 1, S2 = ARST = 0, OTA outputs at V, summing nodes held at VCM; drift on Cf.

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Von on 0 {vdd}
Voff off 0 0
* swept level V and V + 10 mV
Vv nv 0 {vdd/2}
Vd nvd nv 10m

* ---------------- on-resistance ----------------
* Cs path, SGN = 0: X -> MS1A -> pa -> MS20A -> SUMP -> MCI0P -> OINP; VCM -> MS1B -> pb -> MS20B -> SUMN -> MCI0N -> OINN
Xa0 vdd 0 a0_x a0_vcm a0_accp a0_accn a0_oinp a0_oinn a0_ooutp a0_ooutn on on off off off gf_acc
Va0_x nvd a0_x 0
Va0_m nvd a0_vcm 0
Va0_ip a0_oinp nv 0
Va0_in a0_oinn nv 0
Va0_op a0_ooutp nv 0
Va0_on a0_ooutn nv 0
* Cs path, SGN = 1: X -> MS1A -> pa -> MS21A -> SUMN -> MCI1N -> OINP; VCM -> MS1B -> pb -> MS21B -> SUMP -> MCI1P -> OINN
Xa1 vdd 0 a1_x a1_vcm a1_accp a1_accn a1_oinp a1_oinn a1_ooutp a1_ooutn on on on off off gf_acc
Va1_x nvd a1_x 0
Va1_m nvd a1_vcm 0
Va1_ip a1_oinp nv 0
Va1_in a1_oinn nv 0
Va1_op a1_ooutp nv 0
Va1_on a1_ooutn nv 0
* OTA-loop switches, SGN = 0: OOUTN -> MCO0P -> ACCP -> MRSP -> SUMP -> MCI0P -> OINP (and the N side)
Xr0 vdd 0 r0_x vcm r0_accp r0_accn r0_oinp r0_oinn r0_ooutp r0_ooutn off off off on off gf_acc
Vr0_x r0_x vcm 0
Vr0_op nvd r0_ooutp 0
Vr0_on nvd r0_ooutn 0
Vr0_ip r0_oinp nv 0
Vr0_in r0_oinn nv 0
* OTA-loop switches, SGN = 1: OOUTP -> MCO1P -> ACCP -> MRSP -> SUMP -> MCI1P -> OINN (and the N side)
Xr1 vdd 0 r1_x vcm r1_accp r1_accn r1_oinp r1_oinn r1_ooutp r1_ooutn off off on on off gf_acc
Vr1_x r1_x vcm 0
Vr1_op nvd r1_ooutp 0
Vr1_on nvd r1_ooutn 0
Vr1_ip r1_oinp nv 0
Vr1_in r1_oinn nv 0
* Plate reset, SGN = 0: VCM -> MPRA -> pa -> MS20A -> SUMP -> MCI0P -> OINP; VCM -> MPRB -> pb -> MS20B -> SUMN -> MCI0N -> OINN
Xp0 vdd 0 nv p0_vcm p0_accp p0_accn p0_oinp p0_oinn p0_ooutp p0_ooutn off on off off on gf_acc
Vp0_m nvd p0_vcm 0
Vp0_ip p0_oinp nv 0
Vp0_in p0_oinn nv 0
Vp0_op p0_ooutp nv 0
Vp0_on p0_ooutn nv 0

* ---------------- off-state leakage ----------------
* SUM: S1 = 1 (plate A at X = V), S2 = ARST = 0, OTA outputs at V, OTA inputs (summing nodes) at VCM
Xls0 vdd 0 nv vcm ls0_accp ls0_accn ls0_ip ls0_in nv nv on off off off off gf_acc
Vls0_ip vcm ls0_ip 0
Vls0_in vcm ls0_in 0
Xls1 vdd 0 nv vcm ls1_accp ls1_accn ls1_ip ls1_in nv nv on off on off off gf_acc
Vls1_ip vcm ls1_ip 0
Vls1_in vcm ls1_in 0

* gmin 1e-14: the default 1e-12 S puts ~1 pA per junction here, more than the devices leak cold;
* at 1e-15 the operating point failed at tt with the plate-reset TGs in and fell back to a
* transient one (24 nA read as leakage)
.option gmin=1e-14
.dc Vv {vdd/2-0.3} {vdd/2+0.3+1e-6} 0.05
.save all

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
* on-resistances in kOhm, each a vector over V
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
* compare with ge and lt, since ngspice reads < as an input redirection and skips the line
let r_cs = r_s1a
let r_cs = r_cs * (r_cs ge r_s20a) + r_s20a * (r_cs lt r_s20a)
let r_cs = r_cs * (r_cs ge r_s1b) + r_s1b * (r_cs lt r_s1b)
let r_cs = r_cs * (r_cs ge r_s20b) + r_s20b * (r_cs lt r_s20b)
let r_cs = r_cs * (r_cs ge r_s21a) + r_s21a * (r_cs lt r_s21a)
let r_cs = r_cs * (r_cs ge r_s21b) + r_s21b * (r_cs lt r_s21b)
* loop switches, both chopper states
let ir0 = abs(i(vr0_on))
let ir1 = abs(i(vr1_op))
let r_co0 = (v(r0_ooutn) - v(r0_accp)) / ir0 / 1e3
let r_rs0 = (v(r0_accp) - v(xr0.sump)) / ir0 / 1e3
let r_ci0 = (v(xr0.sump) - v(r0_oinp)) / ir0 / 1e3
let r_co1 = (v(r1_ooutp) - v(r1_accp)) / ir1 / 1e3
let r_ci1 = (v(xr1.sump) - v(r1_oinn)) / ir1 / 1e3
let r_loop = r_co0
let r_loop = r_loop * (r_loop ge r_rs0) + r_rs0 * (r_loop lt r_rs0)
let r_loop = r_loop * (r_loop ge r_ci0) + r_ci0 * (r_loop lt r_ci0)
let r_loop = r_loop * (r_loop ge r_co1) + r_co1 * (r_loop lt r_co1)
let r_loop = r_loop * (r_loop ge r_ci1) + r_ci1 * (r_loop lt r_ci1)
* plate reset TGs alone
let ip0a = abs(i(vp0_ip))
let ip0b = abs(i(vp0_in))
let r_pra = (v(p0_vcm) - v(xp0.pa)) / ip0a / 1e3
let r_prb = (v(p0_vcm) - v(xp0.pb)) / ip0b / 1e3
let r_prst = r_pra * (r_pra ge r_prb) + r_prb * (r_pra lt r_prb)
let ron_cs_kohm = vecmax(r_cs)
let ron_loop_kohm = vecmax(r_loop)
let ron_prst_kohm = vecmax(r_prst)
let ron_max_kohm = ron_cs_kohm
if ron_loop_kohm > ron_cs_kohm
  let ron_max_kohm = ron_loop_kohm
end
* SUM leakage in pA, worst over the sweep and both chopper states; drift on Cf (300 fF) in 21 us
let ll = vector(4)
let ll[0] = vecmax(abs(i(vls0_ip)))
let ll[1] = vecmax(abs(i(vls0_in)))
let ll[2] = vecmax(abs(i(vls1_ip)))
let ll[3] = vecmax(abs(i(vls1_in)))
let ioff_sum_pa = vecmax(ll) * 1e12
let drift_sum_mv = ioff_sum_pa * 1e-12 * 21e-6 / 300e-15 * 1e3
echo "ron_cs_kohm = $&ron_cs_kohm"
echo "ron_loop_kohm = $&ron_loop_kohm"
echo "ron_prst_kohm = $&ron_prst_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ioff_sum_pa = $&ioff_sum_pa"
echo "drift_sum_mv = $&drift_sum_mv"
.endc
.end
