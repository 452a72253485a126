gayfeather-cms switch_fa: gf_fa alone, Ch-path on-resistance over VCM +- 0.3 V, and the hold step
* hold step: the Ch node's move as FTRK falls, INx held at VCM; P side and P minus N

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Von on 0 {vdd}
Voff off 0 0
* swept level V and V + 10 mV
Vv nv 0 {vdd/2}
Vd nvd nv 10m

* on-resistance
Xf vdd 0 f_accp f_accn f_inp f_inn f_outp f_outn on on vcm off gf_fa
Vf_ap nvd f_accp 0
Vf_an nvd f_accn 0
Vf_ip nvd f_inp 0
Vf_in nvd f_inn 0
Vf_op f_outp nv 0
Vf_on f_outn nv 0

* hold step
Xh vdd 0 vcm vcm vcm vcm vcm vcm h_trk off vcm off gf_fa
Vh_trk h_trk 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

.dc Vv {vdd/2-0.3} {vdd/2+0.3+1e-6} 0.05
.save all

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
* on-resistances in kOhm, each a vector over V
let i_p = abs(i(vf_ap))
let i_n = abs(i(vf_an))
let r_trkp = (v(f_accp) - v(xf.hp)) / i_p / 1e3
let r_hldp = (v(xf.hp) - v(f_outp)) / i_p / 1e3
let r_trkn = (v(f_accn) - v(xf.hn)) / i_n / 1e3
let r_hldn = (v(xf.hn) - v(f_outn)) / i_n / 1e3
let r_ugp = 10m / abs(i(vf_in)) / 1e3
let r_ugn = 10m / abs(i(vf_ip)) / 1e3
* compare with ge and lt, since ngspice reads < as an input redirection and skips the line
let r_ch = r_trkp
let r_ch = r_ch * (r_ch ge r_hldp) + r_hldp * (r_ch lt r_hldp)
let r_ch = r_ch * (r_ch ge r_trkn) + r_trkn * (r_ch lt r_trkn)
let r_ch = r_ch * (r_ch ge r_hldn) + r_hldn * (r_ch lt r_hldn)
let r_ch = r_ch * (r_ch ge r_ugp) + r_ugp * (r_ch lt r_ugp)
let r_ch = r_ch * (r_ch ge r_ugn) + r_ugn * (r_ch lt r_ugn)
let ron_ch_kohm = vecmax(r_ch)
let ron_track_kohm = vecmax(r_trkp)
let ron_hold_kohm = vecmax(r_hldp)
let ron_unity_kohm = vecmax(r_ugp)
echo "ron_ch_kohm = $&ron_ch_kohm"
echo "ron_track_kohm = $&ron_track_kohm"
echo "ron_hold_kohm = $&ron_hold_kohm"
echo "ron_unity_kohm = $&ron_unity_kohm"
* hold step in mV, 25 ns after the track TGs open
tran 10p 30n
let last = length(time) - 1
let hp = v(xh.hp)
let hn = v(xh.hn)
let hold_step_mv = (hp[$&last] - hp[0]) * 1e3
let hold_step_diff_mv = ((hp[$&last] - hn[$&last]) - (hp[0] - hn[0])) * 1e3
echo "hold_step_mv = $&hold_step_mv"
echo "hold_step_diff_mv = $&hold_step_diff_mv"
.endc
.end
