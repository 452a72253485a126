gayfeather-cms channel: the whole channel, six frames of 0 to 3000 e; gain fit, INL, power, ripple
* START held: frames back to back from the end of the wake time; each read mid-VALID; the first,
* dark frame is the wake frame, so the fit over 100 to 3000 e sees settled frames only
* inl_pct: the largest distance from the least-squares line, in % of its 3000 e span
* power_mw: mean from VDD and the host references over frames 2 to 6 (HV not counted)
* hold_ripple_uv: peak-to-peak of the output over frame 6's VALID window
.include bench/fixture.spice
.include bench/timing.spice

vpd pd_a 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
vstart start_a 0 {vdd}
* collected charge, cumulative (1 V on q = 1000 e), each step a 20 ns ramp in its frame's hit slot
vq q 0 pwl(0 0
+ {thit(2)} 0     {thit(2)+20n} 0.1
+ {thit(3)} 0.1   {thit(3)+20n} 0.4
+ {thit(4)} 0.4   {thit(4)+20n} 1.4
+ {thit(5)} 1.4   {thit(5)+20n} 3.4
+ {thit(6)} 3.4   {thit(6)+20n} 6.4)
xsens hv sn q gf_sensor
* instants for the measures below: start of frame 2 and end of frame 6
vtw1 tw1 0 {t0 + tf}
vtw2 tw2 0 {t0 + 6*tf}

* step cap 10 ns: the switch edges set the step (design notes 46)
.tran 2n {tend(6)} 0 10n
.save v(outp) v(outn) v(valid) v(vdd) v(vcm) i(vdd) i(vcm) i(vrst) v(tw1) v(tw2)
.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
let vdo = v(outp) - v(outn)
let pw = -(v(vdd)*i(vdd) + v(vcm)*i(vcm) + 1.3*i(vrst))
let tw1 = v(tw1)[0]
let tw2 = v(tw2)[0]
meas tran pavg avg pw from=$&tw1 to=$&tw2
let ne = vector(6)
let ne[0] = 0
let ne[1] = 100
let ne[2] = 300
let ne[3] = 1000
let ne[4] = 2000
let ne[5] = 3000
let vd = vector(6)*0
let k = 1
while k <= 6
  meas tran tvk when v(valid)=0.8 rise=$&k
  let trk = tvk + 0.5u
  meas tran vdk find vdo at=$&trk
  let vd[k-1] = vdk
  if k eq 6
    let tr2 = tvk + 0.95u
    meas tran vmax max vdo from=$&tvk to=$&tr2
    meas tran vmin min vdo from=$&tvk to=$&tr2
  end
  let k = k + 1
end
* least squares over frames 2..6 (100 to 3000 e)
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 1
while k <= 5
  let sx = sx + ne[k]
  let sy = sy + vd[k]
  let sxx = sxx + ne[k]*ne[k]
  let sxy = sxy + ne[k]*vd[k]
  let k = k + 1
end
let slope = (5*sxy - sx*sy)/(5*sxx - sx*sx)
let icpt = (sy - slope*sx)/5
let worst = 0
let k = 1
while k <= 5
  let res = abs(vd[k] - (icpt + slope*ne[k]))
  if res gt worst
    let worst = res
  end
  let k = k + 1
end
let gain_fit_uv_e = slope*1e6
let inl_pct = worst/(slope*3000)*100
let power_mw = pavg*1e3
let hold_ripple_uv = (vmax - vmin)*1e6
let pedestal_mv = vd[0]*1e3
let k = 0
while k < 6
  let vmv = vd[k]*1e3
  let nek = ne[k]
  echo "frame_$&nek e: vd_mv = $&vmv"
  let k = k + 1
end
echo "gain_fit_uv_e = $&gain_fit_uv_e"
echo "inl_pct = $&inl_pct"
echo "power_mw = $&power_mw"
echo "hold_ripple_uv = $&hold_ripple_uv"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
