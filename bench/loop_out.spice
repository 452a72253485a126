gayfeather-cms loop_out: OTA #2's loop gain on gf_out, phases held static, track and hold
* Tian's double injection at gf_out's break (O2P/O2N: OTA side; OUTP/OUTN: flip-around, CMFB #2
* and the ADC's 1 pF); method and DC helpers as in loop_acc. gf_core holds, driving ACCP/ACCN.
* trk: FTRK on (unity gain, Ch on ACCP/ACCN); hld: FHLD on (Ch flipped round)
* a: CB1 on (Cr off the outputs); b: CB2 on (Cr on them)
.include spice/gf_channel.spice

.subckt cl2 VDD VSS VCM CVD CVC CID CIC FTRK FHLD CB1 CB2 OAP OAN XVP XVN LP LN
xb VDD VSS VSS vbn vbp vcn vcp gf_bias
xcore VDD VSS VCM VCM accp accn VDD VSS VSS VSS VSS VDD VSS VSS vbn vbp vcn vcp o1p o1n o1p o1n i1p i1n cf1
+ gf_core
xout VDD VSS accp accn LP LN FTRK FHLD VCM VSS CB1 CB2 vbn vbp vcn vcp OAP OAN i2p i2n cf2
+ gf_out
cadcp LP VSS 1p
cadcn LN VSS 1p
Bvp XVP OAP V = 0.5*v(CVD) + v(CVC)
Bvn XVN OAN V = -0.5*v(CVD) + v(CVC)
Bip VSS OAP I = 0.5*v(CID) + v(CIC)
Bin VSS OAN I = -0.5*v(CID) + v(CIC)
rh1p accp i1p 1g
rh1n accn i1n 1g
bc1 nc1 VSS V = 0.5*(v(o1p) + v(o1n)) - v(VCM) + v(vbn)
rc1 nc1 cf1 1g
rh2p LP i2n 1g
rh2n LN i2p 1g
bc2 nc2 VSS V = 0.5*(v(LP) + v(LN)) - v(VCM) + v(vbn)
rc2 nc2 cf2 1g
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcvd cvd 0 dc 0 ac 0
Vcvc cvc 0 dc 0 ac 0
Vcid cid 0 dc 0 ac 0
Vcic cic 0 dc 0 ac 0
* copies: FTRK FHLD CB1 CB2
xtrk_a vdd 0 vcm cvd cvc cid cic vdd 0 vdd 0 oa_trk_ap oa_trk_an xv_trk_ap xv_trk_an l_trk_ap l_trk_an cl2
xtrk_b vdd 0 vcm cvd cvc cid cic vdd 0 0 vdd oa_trk_bp oa_trk_bn xv_trk_bp xv_trk_bn l_trk_bp l_trk_bn cl2
xhld_a vdd 0 vcm cvd cvc cid cic 0 vdd vdd 0 oa_hld_ap oa_hld_an xv_hld_ap xv_hld_an l_hld_ap l_hld_an cl2
xhld_b vdd 0 vcm cvd cvc cid cic 0 vdd 0 vdd oa_hld_bp oa_hld_bn xv_hld_bp xv_hld_bn l_hld_bp l_hld_bn cl2
Vm_trk_ap xv_trk_ap l_trk_ap 0
Vm_trk_an xv_trk_an l_trk_an 0
Vm_trk_bp xv_trk_bp l_trk_bp 0
Vm_trk_bn xv_trk_bn l_trk_bn 0
Vm_hld_ap xv_hld_ap l_hld_ap 0
Vm_hld_an xv_hld_an l_hld_an 0
Vm_hld_bp xv_hld_bp l_hld_bp 0
Vm_hld_bn xv_hld_bn l_hld_bn 0

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
op
* DM then CM: voltage injection, then current injection
foreach mi 1 2
  if $mi = 1
    set m = dm
    set sg = -1
    set ki = 1
    alter @vcvd[acmag] = 1
  else
    set m = cm
    set sg = 1
    set ki = 2
    alter @vcvd[acmag] = 0
    alter @vcid[acmag] = 0
    alter @vcvc[acmag] = 1
  end
  ac dec 25 10k 3g
  set vplot = $curplot
  foreach c trk_a trk_b hld_a hld_b
    let tv_$c = -(v(oa_{$c}p) + $sg*v(oa_{$c}n))/(v(xv_{$c}p) + $sg*v(xv_{$c}n))
  end
  alter @vcvd[acmag] = 0
  alter @vcvc[acmag] = 0
  if $mi = 1
    alter @vcid[acmag] = 1
  else
    alter @vcic[acmag] = 1
  end
  ac dec 25 10k 3g
  foreach g trk hld
    let wpm = 999
    let wug = 0
    foreach st a b
      set c = {$g}_$st
      let ib = i(vm_{$c}p) + $sg*i(vm_{$c}n)
      let ti = ($ki - ib)/ib
      let tv = {$vplot}.tv_$c
      let t = (tv*ti - 1)/(tv + ti + 2)
      let mg = mag(t)
      let ph = 180/pi*cph(t)
      let n = length(mg)
      let k = 1
      while k < n
        if mg[k-1] >= 1
          if mg[k] < 1
            let fr = db(mg[k-1])/(db(mg[k-1]) - db(mg[k]))
            let fu = exp(ln(real(frequency[k-1])) + fr*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
            let pu = 180 + ph[k-1] + fr*(ph[k] - ph[k-1])
            if pu < wpm
              let wpm = pu
              let wug = fu/1e6
            end
          end
        end
        let k = k + 1
      end
    end
    echo "pm_{$m}_{$g}_deg = $&wpm"
    echo "ugf_{$m}_{$g}_mhz = $&wug"
    set w_{$m}_$g = "$&wpm"
  end
  alter @vcid[acmag] = 0
  alter @vcic[acmag] = 0
end
let pm_dm_deg = $w_dm_trk
if $w_dm_hld < pm_dm_deg
  let pm_dm_deg = $w_dm_hld
end
let pm_cm_deg = $w_cm_trk
if $w_cm_hld < pm_cm_deg
  let pm_cm_deg = $w_cm_hld
end
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
