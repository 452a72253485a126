gayfeather-cms wakeup: gain of a frame started by a START pulse 5.00 us after PD release
* wake 1: PD off at tpd, START pulsed one clock at tpd + 5.00 us: frame 1, dark; frames 2 (dark)
* and 3 (2000 e) follow back to back, the settled pair
* wake 2: PD on for 5 us, off at tpd2, START pulsed at tpd2 + 5.00 us: frame 4, 2000 e
* gain_err_pct = |gain(4 - 1) / gain(3 - 2) - 1|: each wake frame against a settled frame of its charge
.include bench/fixture.spice
.include bench/timing.spice
* the pulse is taken on the edge after t0, so frame 1 starts a tick later than with START held
.param tw1 = {t0 + tick}
.param tpd2 = {tpd + 1200*tick}
.param tw4 = {tw1 + 1200*tick}
.param tpdon2 = {tw1 + 2*tf + 352*tick + 0.5u}

vpd pd_a 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0 {tpdon2} 0 {tpdon2+2n} {vdd} {tpd2} {vdd} {tpd2+2n} 0)
vstart start_a 0 pwl(0 0 {tpd+5u} 0 {tpd+5u+1n} {vdd} {tpd+5u+tick} {vdd} {tpd+5u+tick+1n} 0
+ {tw1+100*tick} 0 {tw1+100*tick+1n} {vdd} {tw1+2*tf+10*tick} {vdd} {tw1+2*tf+10*tick+1n} 0
+ {tpd2+5u} 0 {tpd2+5u+1n} {vdd} {tpd2+5u+tick} {vdd} {tpd2+5u+tick+1n} 0)
* 2000 e in frames 3 and 4 (1 V on q = 1000 e)
vq q 0 pwl(0 0 {tw1+2*tf+180*tick} 0 {tw1+2*tf+180*tick+20n} 2 {tw4+180*tick} 2 {tw4+180*tick+20n} 4)
xsens hv sn q gf_sensor
vtw tw 0 {tw4+180*tick}
vtw1 tw1 0 {tw1}

.tran 2n {tw4 + 352*tick}
.save v(outp) v(outn) v(valid) v(sgn) v(tw) v(tw1)
.control
run
let vdo = v(outp) - v(outn)
let tw = v(tw)[0]
let vd = vector(4)*0
let k = 1
while k <= 4
  meas tran tvk when v(valid)=0.8 rise=$&k
  let trk = tvk + 0.5u
  meas tran vdk find vdo at=$&trk
  let vd[k-1] = vdk
  let k = k + 1
end
* the wake frame's charge must lie in its hit slot (SGN's 4th rise)
meas tran tsg4 when v(sgn)=0.8 rise=4
* the START pulse was taken: frame 1's SGN rises at its tick 178
meas tran tsg1 when v(sgn)=0.8 rise=1
let tw1 = v(tw1)[0]
let start_taken = abs(tsg1 - tw1 - 178*62.5e-9) lt 30e-9
let hit_in_slot = (tw gt tsg4) * (tw + 20e-9 lt tsg4 + 15*62.5e-9)
let gain_wake_uv_e = (vd[3] - vd[0])/2000*1e6
let gain_settled_uv_e = (vd[2] - vd[1])/2000*1e6
let gain_err_pct = abs(gain_wake_uv_e/gain_settled_uv_e - 1)*100
let ped_wake_mv = vd[0]*1e3
let ped_settled_mv = vd[1]*1e3
echo "gain_wake_uv_e = $&gain_wake_uv_e"
echo "gain_settled_uv_e = $&gain_settled_uv_e"
echo "gain_err_pct = $&gain_err_pct"
echo "ped_wake_mv = $&ped_wake_mv"
echo "ped_settled_mv = $&ped_settled_mv"
echo "hit_in_slot = $&hit_in_slot"
echo "start_taken = $&start_taken"
.endc
.end
