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
* from SN to X (q / C_SN * A_SF * r, from the .noise transfer at 51 kHz), times the droop sum W and
* 2 Cs / Cf, whose capacitor values are the cells' (Cs 250 fF, Cf 300 fF, Ch 500 fF, Ccl 4 pF;
* the acc_steps bench measures the droop itself).
* Each phase is its own copy of the blocks that it involves (gf_front, gf_core, gf_out of
* spice/gf_channel.spice, each with its own gf_bias), switches held static; a single copy of the
* whole channel was tried first and its operating point failed inside .noise (design notes). The switched-capacitor
* CMFB nodes and the accumulator's summing nodes have no DC path in a static phase: bench-only
* 1 GOhm resistors give them their DC point (the CMFB's through a source equal to its refresh
* solution). All of them are noiseless (noisy=0): they stand for leakage paths, and a resistor's
* thermal noise on a floating node (4kT/R into 1/(wC)^2) would be counted by the CMS weights.
* At 1 kHz and above they are far below the capacitors' admittance (the exceptions are noted
* at the sense node and the summing nodes below).
.include spice/gf_channel.spice
.include bench/sensor.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrst vrst 0 1.3
vhv hv 0 19.3
von on 0 {vdd}
* the sensors collect no charge here
vq0 q0 0 0
* absolute temperature of this corner, for the kT/C lines
btk tk 0 v=temper+273.15
rtk tk 0 1

* In every phase the CMFB refresh capacitors sit in their first phase (CA1 or CB1 held on: Cr
* between VCM and VBN), so they are not floating; the CMFB then senses through Cc alone, as it
* does between refresh pulses.
* ---- A: sample phase (reset off, clamp open, S1 on: Cs on X; OTA #1 in reset) ----
xbiasa vdd 0 0 vbna vbpa vcna vcpa gf_bias
xfronta vdd 0 sna vrst on cola vbna xa 0 vcm gf_front
xcorea vdd 0 xa vcm accpa accna on 0 0 on on 0 0 vbna vbpa vcna vcpa gf_core
xsensa hv sna q0 gf_sensor
iin 0 sna dc 0 ac 1

* ---- B: transfer phase (S2 on, SGN = 0, ARST off); S1 is off, so X is only a source ----
xbiasb vdd 0 0 vbnb vbpb vcnb vcpb gf_bias
xcoreb vdd 0 xb vcm accpb accnb 0 on 0 0 on 0 0 vbnb vbpb vcnb vcpb gf_core
vxb xb 0 {vdd/2}
vdummyb dmb 0 dc 0 ac 0
rdummyb dmb 0 1k

* ---- C: output hold (FHLD on) into the ADC's 1 pF; the accumulator outputs held at VCM ----
xbiasc vdd 0 0 vbnc vbpc vcnc vcpc gf_bias
xoutc vdd 0 accpc accnc outpc outnc 0 on vcm 0 on 0 vbnc vbpc vcnc vcpc gf_out
vaccpc accpc vcm 0
vaccnc accnc vcm 0
clcp outpc 0 1p
clcn outnc 0 1p
vdummyc dmc 0 dc 0 ac 0
rdummyc dmc 0 1k

* ---- bench-only DC paths (see header) ----
* .noise solves its own operating point, which failed here at ngspice's default gmin (1e-12 S
* across each junction) and fell back to a transient one in another state (design notes);
* 1e-11 S and 400 iterations (itl1) let it finish for all three copies together. gmin is no
* noise source, and its corner on the smallest floating node (SN, 12 fF) is about 130 Hz,
* below the grid. The SN-to-X gain from .noise is checked against an .ac run from the same
* deck's explicit operating point (gain_check_pct), which a fallback operating point fails.
.option gmin=1e-11 itl1=400
* SC CMFB nodes: their refresh solution VCMFB = Vout,cm - VCM + VBN, through 1 GOhm
bcm1a ncm1a 0 v=(v(xcorea.ooutp)+v(xcorea.ooutn))/2 - v(vcm) + v(vbna)
rcm1a ncm1a xcorea.vcmfb1 1g noisy=0
bcm1b ncm1b 0 v=(v(xcoreb.ooutp)+v(xcoreb.ooutn))/2 - v(vcm) + v(vbnb)
rcm1b ncm1b xcoreb.vcmfb1 1g noisy=0
bcm2c ncm2c 0 v=(v(outpc)+v(outnc))/2 - v(vcm) + v(vbnc)
rcm2c ncm2c xoutc.vcmfb2 1g noisy=0
* the sense node floats with the reset off: 10 GOhm to VRST holds it at the reset level
* against the reset switch's junction leakage and gmin; X floats with the clamp open: 10 GOhm
* to VCM (corners 1.3 kHz on SN's 12 fF, 4 Hz on X's 4 pF; the gain is read at 51 kHz)
rsna sna vrst 10g noisy=0
rxa xa vcm 10g noisy=0
* the pixel's held sink bias floats with its sample switch off: 1 GOhm to VBN gives it its
* DC point (corner 0.3 Hz on its 0.5 pF)
rvbha xfronta.xpix.vbh vbna 1g noisy=0
* B: the summing nodes float in transfer; 100 MOhm across each Cf (summing node to its output).
* With 1 GOhm the operating point inside .noise failed; 100 MOhm makes the feedback resistive
* below 5 kHz, where the chopped +-1 weights of OTA #1's noise are small (the estimate reads
* OTA #1's noise there somewhat low).
rsumpb xcoreb.xacc.sump accpb 100meg noisy=0
rsumnb xcoreb.xacc.sumn accnb 100meg noisy=0
* C: the flip-around's inputs float under FHLD; 1 GOhm across each Ch (output to input)
rfapc outpc xoutc.fainn 1g noisy=0
rfanc outnc xoutc.fainp 1g noisy=0

.control
* Vectors live in plots; the constants and each line's result are kept in the global 'const' plot.
op
ac lin 3 1k 101k
let gxac = mag(v(xa)[1])*2*pi*frequency[1]*1.602176634e-19
setplot const
let tk = op1.tk
let gxac = ac1.gxac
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
* the 17 CMS weights c (clamp instant + 16 samples) from the droop recursion
*   s_i = (x_i - x_0) - k sum_{j<i} s_j,  output = sum_after s_i - sum_before s_i
* and their instants t (62.5 ns ticks after the clamp instant: sample i opens S1 at tick
* 9 + 16 (i-1) before the hit slot, 16 ticks later after it)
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

* ---- A: front end in the sample phase, weighted by c ----

noise v(xa) iin lin 20000 1k 100.001Meg
setplot noise1
let f = frequency
* charge gain SN -> X at 51 kHz (index 10), volts per electron
let zx = onoise_spectrum[10]/inoise_spectrum[10]
let gx = zx*2*pi*f[10]*const.q
let hr = 0*f
let hi = 0*f
let m = 0
while m < 17
  let hr = hr + const.c[m]*cos(2*pi*f*const.t[m])
  let hi = hi - const.c[m]*sin(2*pi*f*const.t[m])
  let m = m + 1
end
let pa = integ(onoise_spectrum^2*(hr^2 + hi^2))
let va = pa[length(pa)-1]
setplot const
let gx = noise1.gx
let va = noise1.va
* a charge of N electrons gives N gx W in the same (X-volt) sum
let front_e = sqrt(va)/(gx*wsum)

* ---- B: OTA #1 in transfer, chopped: +-1 over the 16 transfers ----

noise v(accpb,accnb) vdummyb lin 20000 1k 100.001Meg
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
setplot const
let vb = noise3.vb
let ota1_e = sqrt(vb)/(gx*wsum*g2)

* ---- C: OTA #2 in hold into 1 pF, all of it (the ADC samples it once) ----

noise v(outpc,outnc) vdummyc dec 50 1k 1G
setplot noise5
let pc = integ(onoise_spectrum^2)
let vc = pc[length(pc)-1]
setplot const
let vc = noise5.vc
let ota2_e = sqrt(vc)/(gx*wsum*g2)

* ---- D: kT/C lines ----
* Cs: kT/Cs in the sum (X-volt units) at each of the 16 samples
let ktcs_e = sqrt(16*kb*tk/cs)/(gx*wsum)
* ARST: kT/Cf on each side, frozen in the sum (differential: 2 kT/Cf)
let arst_e = sqrt(2*kb*tk/cf)/(gx*wsum*g2)
* flip-around: kT/Ch on each side (differential: 2 kT/Ch)
let fa_e = sqrt(2*kb*tk/ch)/(gx*wsum*g2)
* clamp: kT/(Ccl + Cx) left on X at release; the droop leaves (1 - (1-k)^8) W of it in the sum
let clamp_e = sqrt(kb*tk/(ccl+cx))*(1-(1-k)^8)/gx

let noise_e = sqrt(front_e^2 + ota1_e^2 + ota2_e^2 + ktcs_e^2 + arst_e^2 + fa_e^2 + clamp_e^2)
let gxu = gx*1e6
* 51 kHz is index 10 of the noise grid and index 1 of the .ac grid
let gain_check_pct = abs(gx/gxac - 1)*100
echo "noise: ESTIMATE from .noise on each phase plus kT/C (ngspice has no periodic noise analysis)"
echo "gain_x_uv_e = $&gxu"
echo "gain_check_pct = $&gain_check_pct"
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
