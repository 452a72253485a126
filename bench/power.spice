gayfeather-cms power: supply and reference orders, then frames with a power-down mid-frame
* VDD first: VDD 1 -> 11 us, then VRST and VCM 12 -> 22 us; all down 23 -> 27 us
* references first: VRST and VCM 28 -> 32 us, then VDD 33 -> 43 us; PD off at 45 us
* frames (START held): 1 dark, 2 2000 e, 3 2000 e cut by PD at tick 250 for 2 us, 4 2000 e
.option reltol=1e-5
.include spice/gf_channel.spice
.include bench/sensor.spice
.param tick = 62.5n
.param tf = {339*tick}
* tick 0: the 80th clock edge after PD falls
.param t0 = {45031.25n + 79*tick}
.param t3 = {t0 + 2*tf}
.param tcut = {t3 + 250*tick + 5n}
.param t4 = {t3 + 362*tick}

* supplies and host references (200 Ohm source each)
vdd vdd 0 pwl(0 0 1u 0 11u {vdd} 23u {vdd} 27u 0 33u 0 43u {vdd})
vcm vcm_h 0 pwl(0 0 12u 0 22u {vdd/2} 23u {vdd/2} 27u 0 28u 0 32u {vdd/2})
rvcm vcm_h vcm 200
vrst vrst_h 0 pwl(0 0 12u 0 22u 1.3 23u 1.3 27u 0 28u 0 32u 1.3)
rvrst vrst_h vrst 200
vhv hv 0 19.3

xch vdd 0 sn vrst vcm pd rstb clamp arst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld outp outn gf_channel
cadcp outp 0 1p
cadcn outn 0 1p

vpd pd_a 0 pwl(0 {vdd} 45u {vdd} 45.002u 0 {tcut} 0 {tcut+2n} {vdd} {tcut+2u} {vdd} {tcut+2u+2n} 0)
vstart start_a 0 {vdd}
* 2000 e in frames 2, 3 and 4, two ticks after SGN rises
vq q 0 pwl(0 0 {t0+tf+180*tick} 0 {t0+tf+180*tick+20n} 2 {t3+180*tick} 2 {t3+180*tick+20n} 4
+ {t4+180*tick} 4 {t4+180*tick+20n} 6)
xsens hv sn q gf_sensor
.include bench/seq.spice

.tran 2n {t4 + 352*tick}
.save v(outp) v(outn) v(valid) i(vcm) i(vrst)
.control
run
* reference currents while the supplies move
let win = time lt 45e-6
let i_vcm_peak_ua = vecmax(abs(i(vcm))*win)*1e6
let i_vrst_peak_ua = vecmax(abs(i(vrst))*win)*1e6
let i_ref_peak_ua = i_vcm_peak_ua
if i_vrst_peak_ua > i_vcm_peak_ua
  let i_ref_peak_ua = i_vrst_peak_ua
end
* frames 1, 2 and 4 reach VALID; frame 3 does not
let vdo = v(outp) - v(outn)
let vd = vector(3)*0
let k = 1
while k <= 3
  meas tran tvk when v(valid)=0.8 rise=$&k
  let trk = tvk + 0.5u
  meas tran vdk find vdo at=$&trk
  let vd[k-1] = vdk
  let k = k + 1
end
let gain_uv_e = (vd[1] - vd[0])/2000*1e6
let cut_err_pct = abs((vd[2] - vd[0])/(vd[1] - vd[0]) - 1)*100
echo "i_vcm_peak_ua = $&i_vcm_peak_ua"
echo "i_vrst_peak_ua = $&i_vrst_peak_ua"
echo "i_ref_peak_ua = $&i_ref_peak_ua"
echo "gain_uv_e = $&gain_uv_e"
echo "cut_err_pct = $&cut_err_pct"
.endc
.end
