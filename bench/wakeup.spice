gayfeather-cms wakeup: gain of a frame started 5 us after power-down release, against settled
* The whole channel (bench/fixture.spice) with the sequencer RTL in the loop. Two wake-ups, each
* from power-down, with every bias node starting from its PD clamp (bias from zero):
*   wake 1: PD released at tpd; START held high, so frame 1 starts 5 us after the release (the
*           sequencer ignores START for 80 clocks); frame 1 is dark. Frames 2 (dark) and 3
*           (2000 e) follow back to back: the settled pair.
*   wake 2: PD again for 5 us, released at tpd2; frame 4 starts 5 us later and collects 2000 e.
* Each wake frame is compared with a frame of the same charge (design review: a pedestal that
* moves after wake-up is not counted as gain error):
*   gain_wake_uv_e    = (Vd(frame 4) - Vd(frame 1)) / 2000 e
*   gain_settled_uv_e = (Vd(frame 3) - Vd(frame 2)) / 2000 e
*   gain_err_pct      = |gain_wake / gain_settled - 1| * 100
.include bench/fixture.spice
.include bench/timing.spice
* second wake-up: PD on 0.5 us after frame 3 ends; released on the same clock phase as the
* first one (a whole number of ticks later), at least 5 us later
.param tpdon2 = {tend(3) + 0.5u}
.param tpd2 = {tpd + 1200*tick}
.param t0w = {t0 + tpd2 - tpd}
.param thitw = {t0w + 180*tick}

vpd pd_a 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0 {tpdon2} 0 {tpdon2+2n} {vdd} {tpd2} {vdd} {tpd2+2n} 0)
* START high through frame 3's first tick, low until the second release, then high
vstart start_a 0 pwl(0 {vdd} {t0+2*tf+1u} {vdd} {t0+2*tf+1u+2n} 0 {tpd2} 0 {tpd2+2n} {vdd})
* 2000 e in frame 3 and 2000 e in frame 4 (1 V on q = 1000 e)
vq q 0 pwl(0 0 {thit(3)} 0 {thit(3)+20n} 2 {thitw} 2 {thitw+20n} 4)
xsens hv sn q gf_sensor
vtc tc 0 {tpdon2}
vtw tw 0 {thitw}

.tran 2n {t0w + 352*tick}
.save v(outp) v(outn) v(valid) v(sgn) v(tc) v(tw)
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
.endc
.end
