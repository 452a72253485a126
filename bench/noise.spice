gayfeather-cms noise: input-referred noise ESTIMATE (.noise on each phase, CMS weights, plus kT/C)
* ngspice transient is noiseless and has no periodic noise analysis, so this is an estimate, made
* as the architecture's noise budget (section 4.2) lays out:
*  A. sample phase: the front end (pixel, sink, clamp capacitor, Cs on X) by .noise at X, weighted
*     by the 17-point CMS vector c (clamp instant + 16 samples, droop recursion, H(0) = 0) on a
*     linear grid of 5 kHz steps from 1 kHz to 100 MHz, integrated with integ();
*  B. transfer phase: OTA #1 (with the S2 network) by .noise at ACCP-ACCN, weighted by the
*     chopped +-1 pattern of the 16 transfers (8 before, 8 after), same grid;
*  C. output: OTA #2 in hold into 1 pF by .noise at OUTP-OUTN, all of it (it is sampled once);
*  D. kT/C terms that no .noise sees: Cs at each of 16 samples, ARST's kT/Cf, the flip-around's
*     kT/Ch, and the clamp's kT/C on X left by the droop (residue).
* All lines are referred to the sense node with a gain this bench measures itself: the charge gain
* from SN to X (q / C_SN * A_SF * r, from the .noise transfer at 10 kHz), times the droop sum W and
* 2 Cs / Cf, whose capacitor values are the cells' (Cs 250 fF, Cf 300 fF, Ch 500 fF, Ccl 4 pF;
* the acc_steps bench measures the droop itself).
* Each phase is a separate copy of gf_channel with its switches held static. The switched-capacitor
* CMFB nodes and the accumulator's summing nodes have no DC path in a static phase: bench-only
* 1 GOhm resistors give them their DC point (the CMFB's through a source equal to its refresh
* solution); at 1 kHz and above they are far below the capacitors' admittance and add 4kT/R of
* about 1e-29 A^2/Hz, negligible.
.include spice/gf_channel.spice
.include bench/sensor.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrst vrst 0 1.3
vhv hv 0 19.3
von on 0 {vdd}
* absolute temperature of this corner, for the kT/C lines
btk tk 0 v=temper+273.15
rtk tk 0 1

* ---- A: sample phase (reset off, clamp open, S1 on: Cs on X) ----
xa vdd 0 sna vrst vcm 0 on 0 on on 0 0 0 0 0 0 0 0 on outpa outna gf_channel
xsensa hv sna gf_sensor
iin 0 sna dc 0 ac 1
cla outpa 0 1p
cln outna 0 1p

* ---- B: transfer phase (S2 on, SGN = 0, ARST off) ----
xb vdd 0 snb vrst vcm 0 on 0 0 0 on 0 0 0 0 0 0 0 on outpb outnb gf_channel
xsensb hv snb gf_sensor
clbp outpb 0 1p
clbn outnb 0 1p
vdummyb dmb 0 dc 0 ac 0
rdummyb dmb 0 1k

* ---- C: output hold (FHLD on) into the ADC's 1 pF ----
xc vdd 0 snc vrst vcm 0 on 0 0 0 on 0 0 0 0 0 0 0 on outpc outnc gf_channel
xsensc hv snc gf_sensor
clcp outpc 0 1p
clcn outnc 0 1p
vdummyc dmc 0 dc 0 ac 0
rdummyc dmc 0 1k

.include bench/noise_dc.spice

.control
op
let tk = v(tk)
let kb = 1.380649e-23
let q = 1.602176634e-19
* capacitor values of the cells (see header)
let cs = 250e-15
let cf = 300e-15
let ch = 500e-15
let ccl = 4e-12
let cx = 0.2e-12
let k = cs/(ccl+cs+cx)
let wsum = (1-(1-k)^8)/k
let g2 = 2*cs/cf

* ---- A: front end, sample phase ----
noise v(xa.x) iin lin 20000 1k 100.001Meg
setplot noise1
let f = frequency
* charge gain SN -> X at about 10 kHz (index 2: 11 kHz), volts per electron
let zx = onoise_spectrum[2]/inoise_spectrum[2]
let gx = zx*2*pi*f[2]*q
* the 17 CMS weights (clamp instant + 16 samples), times from the frame (62.5 ns ticks):
* sample i opens S1 at tick 9 + 16 (i-1) after the clamp instant (before), and 16 ticks
* later again after the hit slot (after)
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
let h0 = sum(c)
let hr = 0*f
let hi = 0*f
let m = 0
while m < 17
  let hr = hr + c[m]*cos(2*pi*f*t[m])
  let hi = hi - c[m]*sin(2*pi*f*t[m])
  let m = m + 1
end
let pa = integ(onoise_spectrum^2*(hr^2 + hi^2))
let va = pa[length(pa)-1]
* referred to SN: a charge of N electrons gives N * gx * wsum in the same (X-volt) sum
let front_e = sqrt(va)/(gx*wsum)

* ---- B: OTA #1 in transfer, chopped +-1 over the 16 transfers ----
noise v(xb.accp,xb.accn) vdummyb lin 20000 1k 100.001Meg
setplot noise3
let f = frequency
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
let pb = integ(onoise_spectrum^2*(hr^2 + hi^2))
let vb = pb[length(pb)-1]
let ota1_e = sqrt(vb)/(gx*wsum*g2)

* ---- C: OTA #2 in hold into 1 pF, all of it (sampled once by the ADC) ----
noise v(xc.outp,xc.outn) vdummyc dec 50 1k 1G
setplot noise6
let pc = integ(onoise_spectrum^2)
let vc = pc[length(pc)-1]
let ota2_e = sqrt(vc)/(gx*wsum*g2)

* ---- D: kT/C lines ----
* Cs: kT/Cs in the sum (X-volt units) at each of the 16 samples
let ktcs_e = sqrt(16*kb*tk/cs)/(gx*wsum)
* ARST: kT/Cf on each side, frozen in the sum (differential: 2 kT/Cf)
let arst_e = sqrt(2*kb*tk/cf)/(gx*wsum*g2)
* flip-around: kT/Ch on each side (differential: 2 kT/Ch)
let fa_e = sqrt(2*kb*tk/ch)/(gx*wsum*g2)
* clamp: kT/(Ccl + Cx) left on X at release; the droop leaves (1 - (1-k)^8) W of it in the sum
let clamp_e = sqrt(kb*tk/(ccl+cx))*(1-(1-k)^8)*wsum/(gx*wsum)

let noise_e = sqrt(front_e^2 + ota1_e^2 + ota2_e^2 + ktcs_e^2 + arst_e^2 + fa_e^2 + clamp_e^2)
echo "noise: ESTIMATE from .noise on each phase plus kT/C (no periodic noise analysis in ngspice)"
echo "gain_x_uv_e = $&gx" 
echo "h0 = $&h0"
echo "front_end_e = $&front_e"
echo "ota1_e = $&ota1_e"
echo "ota2_e = $&ota2_e"
echo "ktc_cs_e = $&ktcs_e"
echo "ktc_arst_e = $&arst_e"
echo "ktc_fa_e = $&fa_e"
echo "clamp_residue_e = $&clamp_e"
echo "noise_e = $&noise_e"
.endc
.end
