gayfeather-cms idle: a frame after the channel idles, with CMFB #2's node leaking
* Second review, case 1: if CMFB #2 were refreshed only while FTRK = 1, its VCMFB would float
* while the channel idles, drift with leakage (about 10 pA on ~200 fF: 50 mV/ms) and take the
* output common mode to a rail; the next frame's two refresh periods under FTRK would not bring
* it back, yet VALID would rise. The sequencer therefore free-runs CMFB #2's refresh from the end
* of VALID, idle included, until 4 ticks before the next FTRK falls.
* Here the drift is accelerated: a bench current of 1 nA (100 times the case's leakage) is drawn
* from OTA #2's VCMFB node the whole time, and the channel idles 20 us (START low) between frames
* 2 and 3; 20 us at 1 nA is the charge that 10 pA moves in 2 ms.
*   frames 1 (0 e) and 2 (2000 e) back to back after wake-up; idle; frame 3 (2000 e)
*   idle_gain_err_pct = |Vd(3) - Vd(2)| / (Vd(2) - Vd(1)) * 100   (frame 3 against frame 2)
*   idle_cm_mv        = |output common mode - VCM| at frame 3's ADC instant, in mV
.include bench/fixture.spice
.include bench/timing.spice
* frame 3 starts after 20 us of idle: START falls after frame 2's first tick and rises 10 ns
* before the clock edge 321 ticks (20.06 us) after frame 2 ends; that edge is frame 3's tick 0
.param tidle = {t0 + tf + 1u}
.param tst3 = {t0 + 2*tf + 320*tick}
.param t03 = {tst3}
.param thit3 = {t03 + 180*tick}

vpd pd_a 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
vstart start_a 0 pwl(0 {vdd} {tidle} {vdd} {tidle+2n} 0 {tst3-10n} 0 {tst3-8n} {vdd})
vq q 0 pwl(0 0 {thit(2)} 0 {thit(2)+20n} 2 {thit3} 2 {thit3+20n} 4)
xsens hv sn q gf_sensor
* the accelerated leakage, drawn from CMFB #2's sense node inside the channel
ileak xch.cf2 0 1n
vt3 t3 0 {thit3}

.tran 2n {t03 + 352*tick}
.save v(outp) v(outn) v(valid) v(sgn) v(vcm) v(t3)
.control
run
let vdo = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn))/2 - v(vcm)
let th3 = v(t3)[0]
let vd = vector(3)*0
let k = 1
while k <= 3
  meas tran tvk when v(valid)=0.8 rise=$&k
  let trk = tvk + 0.5u
  meas tran vdk find vdo at=$&trk
  let vd[k-1] = vdk
  if k eq 3
    meas tran vcm3 find vcmo at=$&trk
  end
  let k = k + 1
end
meas tran tsg3 when v(sgn)=0.8 rise=3
let hit_in_slot = (th3 gt tsg3) * (th3 + 20e-9 lt tsg3 + 15*62.5e-9)
let idle_gain_err_pct = abs(vd[2] - vd[1])/(vd[1] - vd[0])*100
let idle_cm_mv = abs(vcm3)*1e3
echo "idle_gain_err_pct = $&idle_gain_err_pct"
echo "idle_cm_mv = $&idle_cm_mv"
echo "hit_in_slot = $&hit_in_slot"
.endc
.end
