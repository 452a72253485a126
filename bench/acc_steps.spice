gayfeather-cms acc_steps: gf_core samples a fixed X step 16 times; each step against the droop law
* X floats on a 4 pF Ccl as in the channel; bench PWL phases of the frame (architecture section 2)
* two passes, XSTEP = 20 mV and 0; their difference leaves the response to X alone
* k from X itself: 1 - (xd_17 / xd_1)^(1/16); law s_i = sgn_i A (1 - k)^(i - 1), A least squares
* step_err_pct: the step furthest from its law; acc_gain = A / ((1 - k) xd_1), 2 Cs / Cf as built
.include spice/gf_core.spice

.param xstep=20m
Vdd vdd 0 {vdd}
Vcm vcm_h 0 {vdd/2}
Rvcm vcm_h vcm 200
Vpd pd 0 0

.include bench/bias.spice

* device under test
Xcore vdd 0 x vcm accp accn s1 s2 sgn arst prst ca1 ca2 pd vbn vbp vcn vcp o1p o1n o1p o1n i1p i1n cf1 gf_core

* X: Ccl from the bench source xs (top plate on X), and the bench's clamp switch to VCM
XCcl0 x xs sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
XCcl1 x xs sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
XCcl2 x xs sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
XCcl3 x xs sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
Vxs xs 0 pwl(0 0.6 3.09u 0.6 3.091u {0.6 + xstep})
Sclamp x vcm clamp 0 swclamp
.model swclamp sw vt=0.5 vh=0.1 ron=1k roff=1e15
Vclamp clamp 0 pwl(0 1 3.0u 1 3.001u 0)

* phases (1 ns edges)
Varst arst 0 pwl(0 {vdd} 3.0625u {vdd} 3.0635u 0)
Vsgn sgn 0 pwl(0 0 11.25u 0 11.251u {vdd})
* PRST: tick 0 of each sample, S1: ticks 2-6, S2: ticks 8-14; before-samples from 3.125 us
Vpra pra 0 pulse(0 {vdd} 3.125u 1n 1n 61.5n 1u 8)
Vprb prb 0 pulse(0 {vdd} 12.125u 1n 1n 61.5n 1u 8)
Bprst prst 0 V = V(pra) + V(prb)
Vs1a s1a 0 pulse(0 {vdd} 3.25u 1n 1n 311.5n 1u 8)
Vs1b s1b 0 pulse(0 {vdd} 12.25u 1n 1n 311.5n 1u 8)
Vs2a s2a 0 pulse(0 {vdd} 3.625u 1n 1n 436.5n 1u 8)
Vs2b s2b 0 pulse(0 {vdd} 12.625u 1n 1n 436.5n 1u 8)
Bs1 s1 0 V = V(s1a) + V(s1b)
Bs2 s2 0 V = V(s2a) + V(s2b)
* CMFB refresh: free-running 4 MHz (CA1 tick 0, CA2 tick 2 of every 4) until 3.0 us, then CA1 at
* tick 3 and CA2 at tick 5 of each sample (before and after)
Vca1f ca1f 0 pulse(0 {vdd} 0 1n 1n 60.5n 250n 12)
Vca2f ca2f 0 pulse(0 {vdd} 125n 1n 1n 60.5n 250n 12)
Vca1a ca1a 0 pulse(0 {vdd} 3.3125u 1n 1n 60.5n 1u 8)
Vca1b ca1b 0 pulse(0 {vdd} 12.3125u 1n 1n 60.5n 1u 8)
Vca2a ca2a 0 pulse(0 {vdd} 3.4375u 1n 1n 60.5n 1u 8)
Vca2b ca2b 0 pulse(0 {vdd} 12.4375u 1n 1n 60.5n 1u 8)
Bca1 ca1 0 V = V(ca1f) + V(ca1a) + V(ca1b)
Bca2 ca2 0 V = V(ca2f) + V(ca2a) + V(ca2b)

.save v(x) v(accp) v(accn)
* reltol 1e-5 here: the steps are ~20 mV on ~0.9 V nodes, and 1e-4 of the level (90 uV) is 0.5 %
* of a step; at 1e-4 the printed error is that noise (1.7 % at tt), at 1e-5 it is the circuit's.
.option reltol=1e-5
.tran 1n 20.3u 0 4n

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
* sample i (1..16) starts at t0[i]: before-samples 3.125 us + (i-1) us, after-samples one slot later
let n = vector(16)
let t0 = 3.125e-6 + n * 1e-6 + (n gt 7) * 1e-6
let tk = 62.5e-9
* per pass: X just before each S1 (and after the last sample), ACCP - ACCN before and after each S2
let xd1 = vector(17)
let vb1 = vector(16)
let va1 = vector(16)
let xd0 = vector(17)
let vb0 = vector(16)
let va0 = vector(16)
let pass = 1
while pass <= 2
  if pass = 2
    alterparam xstep=0
    reset
  end
  run
  linearize v(x) v(accp) v(accn)
  let vd = v(accp) - v(accn)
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
* responses to the step alone
let dx = xd1 - xd0
let st = (va1 - vb1) - (va0 - vb0)
let k_droop = 1 - exp(ln(dx[16] / dx[0]) / 16)
let sg = 2 * (n gt 7) - 1
let w = sg * exp(n * ln(1 - k_droop))
let amp = mean(st * w) / mean(w * w)
let law = amp * w
let ratio = st / law
let dev = abs(ratio - 1)
let worst = vecmax(dev)
let step_err_pct = 100 * worst
let pick = dev ge worst
let step_ratio = mean(ratio * pick) / mean(pick)
let acc_gain = amp / (dx[0] * (1 - k_droop))
let dx_mv = dx * 1000
let steps_mv = st * 1000
let law_mv = law * 1000
print dx_mv
print steps_mv law_mv ratio
echo "k_droop = $&k_droop"
echo "acc_gain = $&acc_gain"
echo "step_ratio = $&step_ratio"
echo "step_err_pct = $&step_err_pct"
.endc
.end
