gayfeather-cms noise: input-referred noise ESTIMATE (.noise on each phase, CMS weights, plus kT/C)
* ngspice has no periodic noise analysis: each phase is a static copy of its blocks, its .noise
* weighted by the frame's instants on a 5 kHz grid to 100 MHz (architecture 4.2), plus kT/C.
*  A  sample phase, front end: v(X, VCM), the 17 droop-recursion weights (H(0) = 0)
*  B  transfer: OTA #1's summing-node noise v(I1P, I1N), the charge that stays on Cf, chopped
*  D  OTA #1 in hold, sampled once by the flip-around; C  OTA #2 in hold into 1 pF, once
*  M  the capacitors each line uses, measured on the cells at 401 kHz (Cs, Cf, Ch, X's total)
* Referred to SN by gx (SN to X, from A's own .noise), the droop sum W and 2 Cs / Cf.
* Bench-only DC paths are noiseless and sit far below every capacitor's admittance above 1 kHz.
.include spice/gf_channel.spice
.include bench/sensor.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrst vrst 0 1.3
vhv hv 0 19.3
von on 0 {vdd}
vq0 q0 0 0
btk tk 0 v=temper+273.15
rtk tk 0 1

* refresh capacitors held in their first phase (CA1 or CB1 on), so no plate floats
* ---- A: sample phase: reset off, clamp open, S1 on, OTA #1 in reset; VCM through the host's
* 200 Ohm and the macro's own network (its noise reaches X - VCM); the other copies see VCM ideal ----
xbiasa vdd 0 0 vbna vbpa vcna vcpa gf_bias
rvcma vcm vcm_pa 200
xvcma vdd 0 vcm_pa vcma gf_vcm
xpixa vdd 0 sna vrst on cola vbna xa 0 vcma gf_pixel
xcorea vdd 0 xa vcma accpa accna on 0 0 on 0 on 0 0 vbna vbpa vcna vcpa o1pa o1na o1pa o1na i1pa i1na cf1a
+ gf_core
xsensa hv sna q0 gf_sensor
iin 0 sna dc 0 ac 1

* ---- B: transfer: S2 on, SGN = 0, ARST off; X only a source ----
xbiasb vdd 0 0 vbnb vbpb vcnb vcpb gf_bias
xcoreb vdd 0 xb vcm accpb accnb 0 on 0 0 0 on 0 0 vbnb vbpb vcnb vcpb o1pb o1nb o1pb o1nb i1pb i1nb cf1b
+ gf_core
vxb xb 0 {vdd/2}
vdumb dmb 0 dc 0 ac 0
rdumb dmb 0 1k

* ---- D: OTA #1 in hold while the flip-around tracks (S1 on keeps the Cs plates defined) ----
xbiasd vdd 0 0 vbnd vbpd vcnd vcpd gf_bias
xcored vdd 0 vcm vcm accpd accnd on 0 0 0 0 on 0 0 vbnd vbpd vcnd vcpd o1pd o1nd o1pd o1nd i1pd i1nd cf1d
+ gf_core
xoutd vdd 0 accpd accnd outpd outnd on 0 vcm 0 on 0 vbnd vbpd vcnd vcpd outpd outnd i2pd i2nd cf2d
+ gf_out
cldp outpd 0 1p
cldn outnd 0 1p

* ---- C: output hold into the ADC's 1 pF; ACCP/ACCN at VCM ----
xbiasc vdd 0 0 vbnc vbpc vcnc vcpc gf_bias
xoutc vdd 0 vcm vcm outpc outnc 0 on vcm 0 on 0 vbnc vbpc vcnc vcpc outpc outnc i2pc i2nc cf2c
+ gf_out
clcp outpc 0 1p
clcn outnc 0 1p
vdumc dmc 0 dc 0 ac 0
rdumc dmc 0 1k

* ---- M: capacitors. M0 S1 off, M1 S1 on: X's capacitance, and Cs as their difference; M0 also
* Cf (S2 on, I1P driven, ACCP read at L1N through the chopper); M2: Ch (flip-around tracking) ----
xbiasm vdd 0 0 vbnm vbpm vcnm vcpm gf_bias
xpixm0 vdd 0 snm0 vrst on colm0 vbnm xm0 0 vcm gf_pixel
xcorem0 vdd 0 xm0 vcm accpm0 accnm0 0 on 0 0 0 on 0 0 vbnm vbpm vcnm vcpm o1pm0 o1nm0 l1pm0 l1nm0 i1pm0 i1nm0 cf1m0
+ gf_core
xpixm1 vdd 0 snm1 vrst on colm1 vbnm xm1 0 vcm gf_pixel
xcorem1 vdd 0 xm1 vcm accpm1 accnm1 on 0 0 on 0 on 0 0 vbnm vbpm vcnm vcpm o1pm1 o1nm1 o1pm1 o1nm1 i1pm1 i1nm1 cf1m1
+ gf_core
vxm0 xm0 0 dc {vdd/2} ac 1
vxm1 xm1 0 dc {vdd/2} ac 1
ccolm0 colm0 0 1u
ccolm1 colm1 0 1u
vim0 i1pm0 0 dc {vdd/2} ac 1
vinm0 i1nm0 0 {vdd/2}
vlpm0 l1pm0 0 {vdd/2}
vlnm0 l1nm0 0 {vdd/2}
xoutm vdd 0 accpm accnm outpm outnm on 0 vcm 0 on 0 vbnm vbpm vcnm vcpm o2pm o2nm i2pm i2nm cf2m
+ gf_out
vapm accpm 0 dc {vdd/2} ac 1
vipm i2pm 0 {vdd/2}
vinm i2nm 0 {vdd/2}
vanm accnm 0 {vdd/2}

* ---- bench-only DC paths ----
* gmin 1e-10 and itl1 400: .noise's own operating point failed at 1e-11 with the bottom-plate
* delay in gf_acc (design notes); gmin's corner on SN's 12 fF is 1.3 kHz, under the weights
.option gmin=1e-10 itl1=400
* CMFB nodes at their refresh solution VCMFB = Vout,cm - VCM + VBN
bca nca 0 v=(v(o1pa)+v(o1na))/2 - v(vcma) + v(vbna)
rca nca cf1a 1g noisy=0
bcb ncb 0 v=(v(o1pb)+v(o1nb))/2 - v(vcm) + v(vbnb)
rcb ncb cf1b 1g noisy=0
bcd ncd 0 v=(v(o1pd)+v(o1nd))/2 - v(vcm) + v(vbnd)
rcd ncd cf1d 1g noisy=0
bcd2 ncd2 0 v=(v(outpd)+v(outnd))/2 - v(vcm) + v(vbnd)
rcd2 ncd2 cf2d 1g noisy=0
bcc ncc 0 v=(v(outpc)+v(outnc))/2 - v(vcm) + v(vbnc)
rcc ncc cf2c 1g noisy=0
bcm0 ncm0 0 v=(v(o1pm0)+v(o1nm0))/2 - v(vcm) + v(vbnm)
rcm0 ncm0 cf1m0 1g noisy=0
bcm1 ncm1 0 v=(v(o1pm1)+v(o1nm1))/2 - v(vcm) + v(vbnm)
rcm1 ncm1 cf1m1 1g noisy=0
bcm2 ncm2 0 v=(v(outpm)+v(outnm))/2 - v(vcm) + v(vbnm)
rcm2 ncm2 cf2m 1g noisy=0
* SN at the reset level, X at VCM: 1 GOhm (corners 13 kHz on SN, 40 Hz on X; gain read at
* 201 kHz); with 10 GOhm the operating point failed at the hot corners and fell back to a
* transient one with the sink off (design notes)
rsna sna vrst 1g noisy=0
rxa xa vcma 1g noisy=0
rsnm0 snm0 vrst 1g noisy=0
rsnm1 snm1 vrst 1g noisy=0
* held sink bias of the pixels (0.5 pF)
rvbha xpixa.vbh vbna 1g noisy=0
rvbhm0 xpixm0.vbh vbnm 1g noisy=0
rvbhm1 xpixm1.vbh vbnm 1g noisy=0
* summing nodes (through the chopper: I1x = SUMx) to their ARST partners, 100 MOhm: 1 GOhm
* failed the operating point (feedback resistive below 5 kHz, where the weights are small)
rsump i1pb accpb 100meg noisy=0
rsumn i1nb accnb 100meg noisy=0
rsumpd i1pd accpd 100meg noisy=0
rsumnd i1nd accnd 100meg noisy=0
* M's open OTAs loaded to VCM, so their outputs stay off the rails
rsumpm o1pm0 vcm 1meg noisy=0
rsumnm o1nm0 vcm 1meg noisy=0
* flip-around inputs across Ch in hold
rfap outpc i2nc 1g noisy=0
rfan outnc i2pc 1g noisy=0
rfapm o2pm vcm 1meg noisy=0
rfanm o2nm vcm 1meg noisy=0

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
op
ac lin 3 1k 401k
let w = 2*pi*frequency[1]
let gxac = mag(v(xa)[1])*w*1.602176634e-19
* SN's capacitance, sensor included, as the noise sees it (the follower's gate bootstrapped)
let csn = 1/(w*mag(v(sna)[1]))
* capacitances at 401 kHz
let cx1 = imag(-i(vxm1)[2])/(2*pi*frequency[2])
let cx0 = imag(-i(vxm0)[2])/(2*pi*frequency[2])
let cfm = abs(imag(i(vlnm0)[2]))/(2*pi*frequency[2])
let chm = abs(imag(i(vipm)[2]) + imag(i(vinm)[2]))/(2*pi*frequency[2])
setplot const
let tk = op1.tk
let gxac = ac1.gxac
let csn = ac1.csn
let kb = 1.380649e-23
let q = 1.602176634e-19
let cs = ac1.cx1 - ac1.cx0
let cf = ac1.cfm
let ch = ac1.chm
let cxt = ac1.cx0
let k = cs/(cxt + cs)
let wsum = (1-(1-k)^8)/k
let g2 = 2*cs/cf
* 17 CMS weights c (clamp instant + 16 samples), droop recursion
*   s_i = (x_i - x_0) - k sum_{j<i} s_j,  output = sum_after s_i - sum_before s_i
* instants t: sample i opens S1 at tick 9 + 16 (i-1) after the clamp instant (after the hit, +16)
let c = vector(17)*0
let t = vector(17)*0
let i = 1
while i <= 16
  let sg = -1
  let t[i] = (9 + 16*(i-1))*62.5e-9
  if i > 8
    let sg = 1
    let t[i] = (9 + 16*i)*62.5e-9
  end
  let c[0] = c[0] - sg*(1-k)^(i-1)
  let c[i] = c[i] + sg
  let j = i + 1
  while j <= 16
    let sj = -1
    if j > 8
      let sj = 1
    end
    let c[i] = c[i] - k*sj*(1-k)^(j-1-i)
    let j = j + 1
  end
  let i = i + 1
end
let h0 = mean(c)*length(c)

* ---- A and B: the PSDs at 100 points a decade, then weighted on the linear 5 kHz grid ----
* interpolate the smooth PSDs onto the grid: 0.001 e from a 20000-point sweep at tt (review table)
noise v(xa,vcma) iin dec 100 1k 100.001Meg
noise v(i1pb,i1nb) vdumb dec 100 1k 100.001Meg
setplot new
set linplot = $curplot
let f = 1k + 5k*vector(20000)
setscale f
let soa = interpolate(noise1.onoise_spectrum)
let sia = interpolate(noise1.inoise_spectrum)
let sob = interpolate(noise3.onoise_spectrum)

* A: front end, weighted by c; SN to X at 201 kHz (index 40), volts per electron
let zx = soa[40]/sia[40]
let gx = zx*2*pi*f[40]*const.q
let hr = 0*f
let hi = 0*f
let m = 0
while m < 17
  let hr = hr + const.c[m]*cos(2*pi*f*const.t[m])
  let hi = hi - const.c[m]*sin(2*pi*f*const.t[m])
  let m = m + 1
end
let pa = integ(soa^2*(hr^2 + hi^2))
let va = pa[length(pa)-1]

* B: OTA #1's summing-node noise at each transfer's end, chopped +-1
let hr = 0*f
let hi = 0*f
let i = 1
while i <= 16
  let sg = -1
  let ti = (15 + 16*(i-1))*62.5e-9
  if i > 8
    let sg = 1
    let ti = (15 + 16*i)*62.5e-9
  end
  let hr = hr + sg*cos(2*pi*f*ti)
  let hi = hi - sg*sin(2*pi*f*ti)
  let i = i + 1
end
let pb = integ(sob^2*(hr^2 + hi^2))
let vb = pb[length(pb)-1]
setplot const
let gx = {$linplot}.gx
let front_e = sqrt({$linplot}.va)/(gx*wsum)
let ota1_e = sqrt({$linplot}.vb)/(gx*wsum)

* ---- D and C: sampled once, all of it ----
noise v(accpd,accnd) vdumc dec 50 1k 1G
setplot noise5
let pd = integ(onoise_spectrum^2)
let vd = pd[length(pd)-1]
setplot const
let ota1_fa_e = sqrt(noise5.vd)/(gx*wsum*g2)
noise v(outpc,outnc) vdumc dec 50 1k 1G
setplot noise7
let pc = integ(onoise_spectrum^2)
let vc = pc[length(pc)-1]
setplot const
let ota2_e = sqrt(noise7.vc)/(gx*wsum*g2)

* ---- kT/C lines ----
* Cs at each of 16 samples; ARST's kT/Cf and the flip-around's kT/Ch, each side; the clamp's
* kT/C on X left in the sum by the droop
let ktcs_e = sqrt(16*kb*tk/cs)/(gx*wsum)
let arst_e = sqrt(2*kb*tk/cf)/(gx*wsum*g2)
let fa_e = sqrt(2*kb*tk/ch)/(gx*wsum*g2)
let clamp_e = sqrt(kb*tk/cxt)*(1-(1-k)^8)/gx
* PRST's kT/Cs: plate A brings k sqrt(kT/Cs) onto X at each S1, and every later sample carries it
let pr2 = 0
let i = 1
while i <= 16
  let a = 0
  let j = i
  while j <= 16
    let sj = -1
    if j > 8
      let sj = 1
    end
    let a = a + sj*(1-k)^(j-i)
    let j = j + 1
  end
  let pr2 = pr2 + a^2
  let i = i + 1
end
let prst_e = k*sqrt(kb*tk/cs)*sqrt(pr2)/(gx*wsum)

let noise_e = sqrt(front_e^2 + ota1_e^2 + ota1_fa_e^2 + ota2_e^2 + ktcs_e^2 + arst_e^2 + fa_e^2 + clamp_e^2 + prst_e^2)
let gxu = gx*1e6
let gain_check_pct = abs(gx/gxac - 1)*100
let cs_ff = cs*1e15
let cf_ff = cf*1e15
let ch_ff = ch*1e15
let cx_pf = cxt*1e12
let c_sn_ff = csn*1e15
echo "noise: ESTIMATE from .noise on each phase plus kT/C (ngspice has no periodic noise analysis)"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "ch_ff = $&ch_ff"
echo "cx_total_pf = $&cx_pf"
echo "c_sn_ff = $&c_sn_ff"
echo "k_droop = $&k"
echo "gain_x_uv_e = $&gxu"
echo "gain_check_pct = $&gain_check_pct"
echo "h0 = $&h0"
echo "front_end_e = $&front_e"
echo "ota1_e = $&ota1_e"
echo "ota1_fa_e = $&ota1_fa_e"
echo "ota2_e = $&ota2_e"
echo "ktc_cs_e = $&ktcs_e"
echo "ktc_arst_e = $&arst_e"
echo "ktc_fa_e = $&fa_e"
echo "clamp_residue_e = $&clamp_e"
echo "ktc_prst_e = $&prst_e"
echo "noise_e = $&noise_e"
.endc
.end
