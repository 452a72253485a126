gayfeather-cms model block: the pixel's X step through gf_core's 16 samples, droop and step gain
* two passes, 2000 e and 0, their difference the response to the charge alone; bench phases
.include spice/gf_channel.spice
.include bench/sensor.spice

.param qe=2000
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrst vrst 0 1.3
vhv hv 0 19.3
vpd pd 0 0
xbias vdd 0 pd vbn vbp vcn vcp gf_bias

xpix vdd 0 sn vrst rstb col vbn x clamp vcm gf_pixel
xsens hv sn q gf_sensor
xcore vdd 0 x vcm accp accn s1 s2 sgn arst prst ca1 ca2 pd vbn vbp vcn vcp o1p o1n o1p o1n i1p i1n cf1 gf_core

* reset to 1 us, clamp to 3 us; the charge at 3.1 us, a microsecond before the first sample,
* since the column's band limit settles in about 80 ns a time constant
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd})
vclamp clamp 0 pwl(0 {vdd} 3.0u {vdd} 3.001u 0)
vq q 0 pwl(0 0 3.1u 0 3.101u {qe/1000})
varst arst 0 pwl(0 {vdd} 3.0625u {vdd} 3.0635u 0)
vsgn sgn 0 pwl(0 0 12.25u 0 12.251u {vdd})
* PRST tick 0 of each sample, S1 ticks 2-6, S2 ticks 8-14; before-samples from 4.125 us, after
* from 13.125 us
vpra pra 0 pulse(0 {vdd} 4.125u 1n 1n 61.5n 1u 8)
vprb prb 0 pulse(0 {vdd} 13.125u 1n 1n 61.5n 1u 8)
bprst prst 0 v = v(pra) + v(prb)
vs1a s1a 0 pulse(0 {vdd} 4.25u 1n 1n 311.5n 1u 8)
vs1b s1b 0 pulse(0 {vdd} 13.25u 1n 1n 311.5n 1u 8)
vs2a s2a 0 pulse(0 {vdd} 4.625u 1n 1n 436.5n 1u 8)
vs2b s2b 0 pulse(0 {vdd} 13.625u 1n 1n 436.5n 1u 8)
* S1 also in the reset, 1 to 2 us, as the frame empties Cs against the clamped X
vs1r s1r 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
bs1 s1 0 v = v(s1a) + v(s1b) + v(s1r)
bs2 s2 0 v = v(s2a) + v(s2b)
* CMFB #1: free-running to 3.0 us, then CA1 at tick 1 and CA2 at tick 3 of each sample
vca1f ca1f 0 pulse(0 {vdd} 0 1n 1n 60.5n 250n 12)
vca2f ca2f 0 pulse(0 {vdd} 125n 1n 1n 60.5n 250n 12)
vca1a ca1a 0 pulse(0 {vdd} 4.1875u 1n 1n 60.5n 1u 8)
vca1b ca1b 0 pulse(0 {vdd} 13.1875u 1n 1n 60.5n 1u 8)
vca2a ca2a 0 pulse(0 {vdd} 4.3125u 1n 1n 60.5n 1u 8)
vca2b ca2b 0 pulse(0 {vdd} 13.3125u 1n 1n 60.5n 1u 8)
bca1 ca1 0 v = v(ca1f) + v(ca1a) + v(ca1b)
bca2 ca2 0 v = v(ca2f) + v(ca2a) + v(ca2b)

.save v(sn) v(col) v(x) v(accp) v(accn)
* reltol 1e-5: the steps are ~20 mV on ~0.9 V nodes (as in the acc_steps bench)
.option reltol=1e-5
.tran 1n 21.3u 0 4n

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
let n = vector(16)
let t0 = 4.125e-6 + n * 1e-6 + (n gt 7) * 1e-6
let tk = 62.5e-9
let xd1 = vector(17)
let vb1 = vector(16)
let va1 = vector(16)
let xd0 = vector(17)
let vb0 = vector(16)
let va0 = vector(16)
* SN and COL before and after the charge, each pass
let fe1 = vector(4)
let fe0 = vector(4)
let pass = 1
while pass <= 2
  if pass = 2
    alterparam qe=0
    reset
  end
  run
  linearize v(sn) v(col) v(x) v(accp) v(accn)
  let vd = v(accp) - v(accn)
  if pass = 1
    let fe1[0] = v(sn)[3050]
    let fe1[1] = v(sn)[4000]
    let fe1[2] = v(col)[3050]
    let fe1[3] = v(col)[4000]
  else
    let fe0[0] = v(sn)[3050]
    let fe0[1] = v(sn)[4000]
    let fe0[2] = v(col)[3050]
    let fe0[3] = v(col)[4000]
  end
  let i = 0
  while i < 16
    let ix = floor((t0[i] - 0.25 * tk) / 1e-9)
    let ib = floor((t0[i] + 7.75 * tk) / 1e-9)
    let ia = floor((t0[i] + 15.75 * tk) / 1e-9)
    if pass = 1
      let xd1[i] = v(x)[ix]
      let vb1[i] = vd[ib]
      let va1[i] = vd[ia]
    else
      let xd0[i] = v(x)[ix]
      let vb0[i] = vd[ib]
      let va0[i] = vd[ia]
    end
    let i = i + 1
  end
  let ix = floor((t0[15] + 15.75 * tk) / 1e-9)
  if pass = 1
    let xd1[16] = v(x)[ix]
  else
    let xd0[16] = v(x)[ix]
  end
  let pass = pass + 1
end
* the charge alone
let dsn = (fe1[1] - fe1[0]) - (fe0[1] - fe0[0])
let dcol = (fe1[3] - fe1[2]) - (fe0[3] - fe0[2])
let dx = xd1 - xd0
let st = (va1 - vb1) - (va0 - vb0)
let k_droop = 1 - exp(ln(dx[16] / dx[0]) / 16)
let sg = 2 * (n gt 7) - 1
let w = sg * exp(n * ln(1 - k_droop))
let amp = mean(st * w) / mean(w * w)
let dev = abs(st / (amp * w) - 1)
let step_err_pct = 100 * vecmax(dev)
* step gain per volt of X at the end of S1, (1 - k) times X before it
let acc_gain = amp / (dx[0] * (1 - k_droop))
let r_off = dx[0] / dcol
let a_sf = dcol / dsn
let ped_acc_mv = 1000 * va0[15]
echo "a_sf = $&a_sf"
echo "r_off = $&r_off"
echo "k_droop = $&k_droop"
echo "acc_gain = $&acc_gain"
echo "step_err_pct = $&step_err_pct"
echo "ped_acc_mv = $&ped_acc_mv"
.endc
.end
