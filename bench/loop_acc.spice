gayfeather-cms loop_acc: OTA #1's loop gain on gf_core, phases held static, every configuration
* Tian's double injection at gf_core's break (O1P/O1N: OTA side; L1P/L1N: chopper and CMFB #1);
* T = (Tv Ti - 1)/(Tv + Ti + 2), DM and CM, two .ac runs each; injections 0 at DC.
* tra: S2 on; hld: S1 on (Cf only); hch: hold with the flip-around tracking (Ch); rst: ARST on.
* a: CA1 on (Cr off the outputs); b: CA2 on (Cr on them). The flip-around holds except in hch.
* 1 GOhm helpers give the DC point that charge gives in a frame (bench only, poles ~1 kHz):
* OTA inputs to their ARST partners, CMFB nodes to their refresh solution, FA inputs across Ch.
.include spice/gf_channel.spice

* one copy: bias, gf_core, gf_out, the break's injection sources (A side OA, B side after the
* voltage source XV; the deck's ammeter joins XV to the B side L)
.subckt cl1 VDD VDDC VSS VCM CVD CVC CID CIC S1 S2 ARST CA1 CA2 FTRK FHLD OAP OAN XVP XVN LP LN
xb VDD VSS VSS vbn vbp vcn vcp gf_bias
xcore VDDC VSS VCM VCM accp accn S1 S2 VSS ARST VSS CA1 CA2 VSS vbn vbp vcn vcp OAP OAN LP LN i1p i1n cf1
+ gf_core
xout VDD VSS accp accn outp outn FTRK FHLD VCM VSS VDD VSS vbn vbp vcn vcp outp outn i2p i2n cf2
+ gf_out
cadcp outp VSS 1p
cadcn outn VSS 1p
Bvp XVP OAP V = 0.5*v(CVD) + v(CVC)
Bvn XVN OAN V = -0.5*v(CVD) + v(CVC)
Bip VSS OAP I = 0.5*v(CID) + v(CIC)
Bin VSS OAN I = -0.5*v(CID) + v(CIC)
rh1p accp i1p 1g
rh1n accn i1n 1g
bc1 nc1 VSS V = 0.5*(v(LP) + v(LN)) - v(VCM) + v(vbn)
rc1 nc1 cf1 1g
rh2p outp i2n 1g
rh2n outn i2p 1g
bc2 nc2 VSS V = 0.5*(v(outp) + v(outn)) - v(VCM) + v(vbn)
rc2 nc2 cf2 1g
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcvd cvd 0 dc 0 ac 0
Vcvc cvc 0 dc 0 ac 0
Vcid cid 0 dc 0 ac 0
Vcic cic 0 dc 0 ac 0
* copies: S1 S2 ARST CA1 CA2 FTRK FHLD
xtra_a vdd vdc_tra_a 0 vcm cvd cvc cid cic 0 vdd 0 vdd 0 0 vdd oa_tra_ap oa_tra_an xv_tra_ap xv_tra_an l_tra_ap l_tra_an cl1
xtra_b vdd vdc_tra_b 0 vcm cvd cvc cid cic 0 vdd 0 0 vdd 0 vdd oa_tra_bp oa_tra_bn xv_tra_bp xv_tra_bn l_tra_bp l_tra_bn cl1
xhld_a vdd vdc_hld_a 0 vcm cvd cvc cid cic vdd 0 0 vdd 0 0 vdd oa_hld_ap oa_hld_an xv_hld_ap xv_hld_an l_hld_ap l_hld_an cl1
xhld_b vdd vdc_hld_b 0 vcm cvd cvc cid cic vdd 0 0 0 vdd 0 vdd oa_hld_bp oa_hld_bn xv_hld_bp xv_hld_bn l_hld_bp l_hld_bn cl1
xhch_a vdd vdc_hch_a 0 vcm cvd cvc cid cic 0 0 0 vdd 0 vdd 0 oa_hch_ap oa_hch_an xv_hch_ap xv_hch_an l_hch_ap l_hch_an cl1
xhch_b vdd vdc_hch_b 0 vcm cvd cvc cid cic 0 0 0 0 vdd vdd 0 oa_hch_bp oa_hch_bn xv_hch_bp xv_hch_bn l_hch_bp l_hch_bn cl1
xrst_a vdd vdc_rst_a 0 vcm cvd cvc cid cic vdd 0 vdd vdd 0 0 vdd oa_rst_ap oa_rst_an xv_rst_ap xv_rst_an l_rst_ap l_rst_an cl1
xrst_b vdd vdc_rst_b 0 vcm cvd cvc cid cic vdd 0 vdd 0 vdd 0 vdd oa_rst_bp oa_rst_bn xv_rst_bp xv_rst_bn l_rst_bp l_rst_bn cl1
* break ammeters, and gf_core's supply (OTA #1, CMFB #1, static drivers)
Vm_tra_ap xv_tra_ap l_tra_ap 0
Vm_tra_an xv_tra_an l_tra_an 0
Vm_tra_bp xv_tra_bp l_tra_bp 0
Vm_tra_bn xv_tra_bn l_tra_bn 0
Vm_hld_ap xv_hld_ap l_hld_ap 0
Vm_hld_an xv_hld_an l_hld_an 0
Vm_hld_bp xv_hld_bp l_hld_bp 0
Vm_hld_bn xv_hld_bn l_hld_bn 0
Vm_hch_ap xv_hch_ap l_hch_ap 0
Vm_hch_an xv_hch_an l_hch_an 0
Vm_hch_bp xv_hch_bp l_hch_bp 0
Vm_hch_bn xv_hch_bn l_hch_bn 0
Vm_rst_ap xv_rst_ap l_rst_ap 0
Vm_rst_an xv_rst_an l_rst_an 0
Vm_rst_bp xv_rst_bp l_rst_bp 0
Vm_rst_bn xv_rst_bn l_rst_bn 0
Vdc_tra_a vdd vdc_tra_a 0
Vdc_tra_b vdd vdc_tra_b 0
Vdc_hld_a vdd vdc_hld_a 0
Vdc_hld_b vdd vdc_hld_b 0
Vdc_hch_a vdd vdc_hch_a 0
Vdc_hch_b vdd vdc_hch_b 0
Vdc_rst_a vdd vdc_rst_a 0
Vdc_rst_b vdd vdc_rst_b 0

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
set cfgs = ( tra_a tra_b hld_a hld_b hch_a hch_b rst_a rst_b )
op
let iota_cmfb_ua = i(vdc_rst_a)*1e6
set iota = "$&iota_cmfb_ua"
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
  foreach c $cfgs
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
  foreach g tra hld hch rst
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
let pm_dm_deg = $w_dm_tra
if $w_dm_hld < pm_dm_deg
  let pm_dm_deg = $w_dm_hld
end
if $w_dm_hch < pm_dm_deg
  let pm_dm_deg = $w_dm_hch
end
let pm_cm_deg = $w_cm_tra
if $w_cm_hld < pm_cm_deg
  let pm_cm_deg = $w_cm_hld
end
if $w_cm_hch < pm_cm_deg
  let pm_cm_deg = $w_cm_hch
end
let pm_rst_deg = $w_dm_rst
if $w_cm_rst < pm_rst_deg
  let pm_rst_deg = $w_cm_rst
end
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_rst_deg = $&pm_rst_deg"
echo "iota_cmfb_ua = $iota"
.endc
.end
