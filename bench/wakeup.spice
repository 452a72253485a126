gayfeather-cms wakeup: power-up in either order, wake-up, a power-down mid-frame, and idle
* VDD first: VDD 1 -> 5 us, VRST and VCM 6 -> 10 us; all down 11 -> 15 us; then references
* first: VRST and VCM 16 -> 20 us, VDD 21 -> 25 us; PD off at 27 us
* frames: 1 dark, by a START pulsed one clock at PD release + 5.00 us; then START held: 2 dark,
* 3 2000 e, 4 2000 e cut by PD at its tick 250 for 2 us; 5 2000 e by a START pulse at + 5.00 us;
* 10 us of idle with 2 nA drawn from CMFB #2's node; 6 2000 e
* gain_err_pct: wake frames (5 - 1) against settled (3 - 2); cut_err_pct: 5 against 3, both
* against 2, pedestal included; idle_gain_err_pct: 6 against 3; wake_out_mv: the largest
* |OUTP - OUTN| from each PD release to the next FTRK
.include spice/gf_channel.spice
.include bench/sensor.spice
.param tick = 62.5n
.param tf = {339*tick}
* PD released at 27 us, on the clock phase of the other decks; the START pulse is taken on the
* 81st edge, frame 1's tick 0
.param tpd = 27u
.param t1 = {27031.76n + 80*tick}
.param t4 = {t1 + 3*tf}
.param tcut = {t4 + 250*tick + 5n}
.param t5 = {t4 + 363*tick}
.param t6 = {t5 + tf + 170*tick}

* supplies and host references (200 Ohm source each)
vdd vdd 0 pwl(0 0 1u 0 5u {vdd} 11u {vdd} 15u 0 21u 0 25u {vdd})
vcm vcm_h 0 pwl(0 0 6u 0 10u {vdd/2} 11u {vdd/2} 15u 0 16u 0 20u {vdd/2})
rvcm vcm_h vcm 200
vrst vrst_h 0 pwl(0 0 6u 0 10u 1.3 11u 1.3 15u 0 16u 0 20u 1.3)
rvrst vrst_h vrst 200
vhv hv 0 19.3

xch vdd 0 sn vrst vcm pd rstb clamp arst prst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld outp outn gf_channel
cadcp outp 0 1p
cadcn outn 0 1p

vpd pd_a 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0 {tcut} 0 {tcut+2n} {vdd} {tcut+2u} {vdd} {tcut+2u+2n} 0)
* START: pulse, held from frame 1 to frame 4, pulse, low through the idle, then held
vstart start_a 0 pwl(0 0 {tpd+5u} 0 {tpd+5u+1n} {vdd} {tpd+5u+tick} {vdd} {tpd+5u+tick+1n} 0
+ {t1+100*tick} 0 {t1+100*tick+1n} {vdd} {t4+10*tick} {vdd} {t4+10*tick+1n} 0
+ {tcut+7u} 0 {tcut+7u+1n} {vdd} {tcut+7u+tick} {vdd} {tcut+7u+tick+1n} 0
+ {t6-10n} 0 {t6-9n} {vdd})
* 2000 e in frames 3 to 6, two ticks after SGN rises (1 V on q = 1000 e)
vq q 0 pwl(0 0 {t1+2*tf+180*tick} 0 {t1+2*tf+180*tick+20n} 2 {t4+180*tick} 2 {t4+180*tick+20n} 4
+ {t5+180*tick} 4 {t5+180*tick+20n} 6 {t6+180*tick} 6 {t6+180*tick+20n} 8)
xsens hv sn q gf_sensor
* second review, case 1: CMFB #2's node leaks 2 nA (200 times its leakage) from frame 5's end;
* 10 us of it draw the charge of the first 20 us at 1 nA, with twice the kick between refreshes
ileak xch.cf2 0 pwl(0 0 {t5+352*tick} 0 {t5+352*tick+1n} 2n)
vtk t1m 0 {t1}
vt5 t5m 0 {t5}
vt6 t6m 0 {t6}
vtc tcm 0 {tcut+2u}
.include bench/seq.spice

* step cap 10 ns: the switch edges set the step (design notes 46)
.tran 2n {t6 + 352*tick} 0 10n
.save v(outp) v(outn) v(valid) v(sgn) v(ftrk) v(vcm) i(vcm) i(vrst) v(t1m) v(t5m) v(t6m) v(tcm)
.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
* reference currents while the supplies move
let win = time lt 27e-6
let i_vcm_peak_ua = vecmax(abs(i(vcm))*win)*1e6
let i_vrst_peak_ua = vecmax(abs(i(vrst))*win)*1e6
let i_ref_peak_ua = i_vcm_peak_ua
if i_vrst_peak_ua > i_vcm_peak_ua
  let i_ref_peak_ua = i_vrst_peak_ua
end
* frames 1, 2, 3, 5 and 6 reach VALID; frame 4 does not
let vdo = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn))/2 - v(vcm)
let vd = vector(5)*0
let k = 1
while k <= 5
  meas tran tvk when v(valid)=0.8 rise=$&k
  let trk = tvk + 0.5u
  meas tran vdk find vdo at=$&trk
  let vd[k-1] = vdk
  if k eq 5
    meas tran vcm6 find vcmo at=$&trk
  end
  let k = k + 1
end
* each frame started on its tick: SGN rises at tick 178 (rises 1, 5 and 6 here)
let t1 = v(t1m)[0]
let t5 = v(t5m)[0]
let t6 = v(t6m)[0]
meas tran tsg1 when v(sgn)=0.8 rise=1
meas tran tsg5 when v(sgn)=0.8 rise=5
meas tran tsg6 when v(sgn)=0.8 rise=6
let start_taken = (abs(tsg1 - t1 - 178*62.5e-9) lt 30e-9) * (abs(tsg5 - t5 - 178*62.5e-9) lt 30e-9)
let hit_in_slot = abs(tsg6 - t6 - 178*62.5e-9) lt 30e-9
let gain_settled_uv_e = (vd[2] - vd[1])/2000*1e6
let gain_wake_uv_e = (vd[3] - vd[0])/2000*1e6
let gain_err_pct = abs(gain_wake_uv_e/gain_settled_uv_e - 1)*100
let cut_err_pct = abs((vd[3] - vd[1])/(vd[2] - vd[1]) - 1)*100
let idle_gain_err_pct = abs(vd[4] - vd[2])/(vd[2] - vd[1])*100
let idle_cm_mv = abs(vcm6)*1e3
let ped_wake_mv = vd[0]*1e3
let ped_settled_mv = vd[1]*1e3
* outputs held from PD release: FTRK rises 1 to 3 in frames 1 to 3, 4 in frame 5
let tr2 = v(tcm)[0]
meas tran tft1 when v(ftrk)=0.8 rise=1
meas tran tft4 when v(ftrk)=0.8 rise=4
let wake_out_up_mv = vecmax(abs(vdo) * (time gt 27e-6) * (time lt tft1))*1e3
let wake_out_cut_mv = vecmax(abs(vdo) * (time gt tr2) * (time lt tft4))*1e3
let wake_out_mv = wake_out_up_mv
if wake_out_cut_mv > wake_out_up_mv
  let wake_out_mv = wake_out_cut_mv
end
echo "i_vcm_peak_ua = $&i_vcm_peak_ua"
echo "i_vrst_peak_ua = $&i_vrst_peak_ua"
echo "i_ref_peak_ua = $&i_ref_peak_ua"
echo "gain_settled_uv_e = $&gain_settled_uv_e"
echo "gain_wake_uv_e = $&gain_wake_uv_e"
echo "gain_err_pct = $&gain_err_pct"
echo "cut_err_pct = $&cut_err_pct"
echo "idle_gain_err_pct = $&idle_gain_err_pct"
echo "idle_cm_mv = $&idle_cm_mv"
echo "ped_wake_mv = $&ped_wake_mv"
echo "ped_settled_mv = $&ped_settled_mv"
echo "wake_out_up_mv = $&wake_out_up_mv"
echo "wake_out_cut_mv = $&wake_out_cut_mv"
echo "wake_out_mv = $&wake_out_mv"
echo "start_taken = $&start_taken"
echo "hit_in_slot = $&hit_in_slot"
.endc
.end
