* loop_out: OTA #2 (gf_ota) + gf_cmfb #2 + gf_bias in the flip-around stage, loop gain by double injection
*
* What it prints (architecture.md 4.6; rows pm_out, pm_out_cm):
*   pm_dm_deg, pm_cm_deg: the worst DM and CM phase margin over track and hold
*   pm_{dm,cm}_{track,hold}_deg and ugf_..._mhz: each configuration (the worse of its two CMFB
*   refresh states, and its crossover there)
*
* Method as in loop_acc: Middlebrook's double injection (Tian's form) at the OTA outputs, two .ac
* runs for DM and two for CM; T = (Tv Ti - 1)/(Tv + Ti + 2). Each configuration is its own copy of
* (gf_bias, gf_ota, gf_cmfb) in each refresh state: "a" = C1 on (Cr off the outputs), "b" = C2 on.
*   track (FTRK): OTA #2 at unity gain, each output tied to its inverting input through the FA's
*     unity-gain TG; Ch (500 fF per side, kit MIM W=L=15.66) from the input to the accumulator output
*     (driven by OTA #1: a low-impedance node, VCM at AC) through the FA track TG; the ADC's 1 pF
*     sampling load on each output
*   hold (FHLD): Ch flipped between each output (through the FA hold TG) and its inverting input;
*     1 pF ADC load per side
* Switch estimates: every FA TG at the plan's bar for the Ch path (20 kOhm, ss_cold, used at every
* corner). Capacitance estimates: 20 fF per output (routing to the macro pin), 10 fF per OTA input
* (three TG junctions and wire).
* Bench-only DC helpers (not circuit): in hold the inputs see only Ch, so 1 GOhm across each Ch
* reproduces the track's DC solution (input = output); VCMFB as in loop_acc (1 GOhm from a source at
* Vout_cm - VCM + VBN, the refresh's DC solution). Both poles lie far below every crossover.
* gf_ota and gf_cmfb sizes and their reasons: see loop_acc and the schematics.
.param ch_w=15.66
.param rtk=20k rfa=20k rfl=20k
.param csum=10f cwo=20f

* One loop copy: bias (gf_bias, PD low), OTA, CMFB, the loop break and the bench-only DC helper.
* Ports: supply, VCM, the four injection controls, the CMFB phases, the B side of the break (NP NN:
* the outputs OUTP/OUTN, where CMFB #2 senses), the OTA's inputs (IP IN), the A side (OP ON) and
* the B side (XP XN) of the break.
.subckt oloop VDD VSS VCM CVD CVC CID CIC C1 C2 NP NN IP IN OP ON XP XN
xb VDD VSS VSS vbn vbp vcn vcp gf_bias
Vio VDD vdd_ota 0
Vic VDD vdd_cmfb 0
xota vdd_ota VSS IP IN OP ON vbn vbp vcn vcp vcmfb gf_ota
* loop break at the OTA pins: OP/ON = A side, XP/XN = B side (0 V at DC)
Bvp XP OP V = 0.5*v(CVD) + v(CVC)
Bvn XN ON V = -0.5*v(CVD) + v(CVC)
Bip VSS OP I = 0.5*v(CID) + v(CIC)
Bin VSS ON I = -0.5*v(CID) + v(CIC)
xcm vdd_cmfb VSS NP NN VCM vbn vcmfb C1 C2 VSS gf_cmfb
* bench-only DC helper for VCMFB (see the header)
Bref nref VSS V = 0.5*(v(NP) + v(NN)) - v(VCM) + v(vbn)
Rref nref vcmfb 1e9
* wiring and switch-junction estimates (see .param)
Cwp NP VSS {cwo}
Cwn NN VSS {cwo}
Csp IP VSS {csum}
Csn IN VSS {csum}
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
* injection controls (AC only, 0 at DC): DM voltage, CM voltage, DM current, CM current
Vcvd cvd 0 dc 0 ac 0
Vcvc cvc 0 dc 0 ac 0
Vcid cid 0 dc 0 ac 0
Vcic cic 0 dc 0 ac 0
* track (FTRK)
xtka vdd 0 vcm cvd cvc cid cic vdd 0 np_tka nn_tka ip_tka in_tka op_tka on_tka xp_tka xn_tka oloop
Vmp_tka xp_tka np_tka 0
Vmn_tka xn_tka nn_tka 0
Cadp_tka np_tka 0 1p
Cadn_tka nn_tka 0 1p
Rtp_tka np_tka in_tka {rtk}
Rtn_tka nn_tka ip_tka {rtk}
XChp_tka in_tka chp_tka sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
XChn_tka ip_tka chn_tka sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
Rfp_tka chp_tka vcm {rfa}
Rfn_tka chn_tka vcm {rfa}
xtkb vdd 0 vcm cvd cvc cid cic 0 vdd np_tkb nn_tkb ip_tkb in_tkb op_tkb on_tkb xp_tkb xn_tkb oloop
Vmp_tkb xp_tkb np_tkb 0
Vmn_tkb xn_tkb nn_tkb 0
Cadp_tkb np_tkb 0 1p
Cadn_tkb nn_tkb 0 1p
Rtp_tkb np_tkb in_tkb {rtk}
Rtn_tkb nn_tkb ip_tkb {rtk}
XChp_tkb in_tkb chp_tkb sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
XChn_tkb ip_tkb chn_tkb sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
Rfp_tkb chp_tkb vcm {rfa}
Rfn_tkb chn_tkb vcm {rfa}
* hold (FHLD)
xhla vdd 0 vcm cvd cvc cid cic vdd 0 np_hla nn_hla ip_hla in_hla op_hla on_hla xp_hla xn_hla oloop
Vmp_hla xp_hla np_hla 0
Vmn_hla xn_hla nn_hla 0
Cadp_hla np_hla 0 1p
Cadn_hla nn_hla 0 1p
XChp_hla in_hla chp_hla sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
XChn_hla ip_hla chn_hla sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
Rlp_hla np_hla chp_hla {rfl}
Rln_hla nn_hla chn_hla {rfl}
Rdp_hla np_hla in_hla 1e9
Rdn_hla nn_hla ip_hla 1e9
xhlb vdd 0 vcm cvd cvc cid cic 0 vdd np_hlb nn_hlb ip_hlb in_hlb op_hlb on_hlb xp_hlb xn_hlb oloop
Vmp_hlb xp_hlb np_hlb 0
Vmn_hlb xn_hlb nn_hlb 0
Cadp_hlb np_hlb 0 1p
Cadn_hlb nn_hlb 0 1p
XChp_hlb in_hlb chp_hlb sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
XChn_hlb ip_hlb chn_hlb sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
Rlp_hlb np_hlb chp_hlb {rfl}
Rln_hlb nn_hlb chn_hlb {rfl}
Rdp_hlb np_hlb in_hlb 1e9
Rdn_hlb nn_hlb ip_hlb 1e9

.save v(op_tka) v(on_tka) v(xp_tka) v(xn_tka) i(vmp_tka) i(vmn_tka) v(op_tkb) v(on_tkb) v(xp_tkb) v(xn_tkb) i(vmp_tkb) i(vmn_tkb)
.save v(op_hla) v(on_hla) v(xp_hla) v(xn_hla) i(vmp_hla) i(vmn_hla) v(op_hlb) v(on_hlb) v(xp_hlb) v(xn_hlb) i(vmp_hlb) i(vmn_hlb)

.control
set noaskquit
op
* ac1: DM voltage injection
alter @vcvd[acmag] = 1
ac dec 40 10 3g
foreach c tka tkb hla hlb
  let tv_$c = -(v(op_$c) - v(on_$c))/(v(xp_$c) - v(xn_$c))
end

* ac2: DM current injection (the ac1 vectors are read from plot ac1)
alter @vcvd[acmag] = 0
alter @vcid[acmag] = 1
ac dec 40 10 3g
foreach c tka tkb hla hlb
  let ib = i(vmp_$c) - i(vmn_$c)
  let ti = (1 - ib)/ib
  let tv = ac1.tv_$c
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mg = mag(t)
  let ph = 180/pi*cph(t)
  let n = length(mg)
  let k = 1
  let pm = 0
  let ugf = 0
  let found = 0
  while k < n
    let m1 = mg[k-1]
    let m2 = mg[k]
    if m1 >= 1
      if m2 < 1
        let fr = db(m1)/(db(m1) - db(m2))
        let f1 = real(frequency[k-1])
        let f2 = real(frequency[k])
        let fu = exp(ln(f1) + fr*(ln(f2) - ln(f1)))
        let pu = 180 + ph[k-1] + fr*(ph[k] - ph[k-1])
        if found = 0
          let pm = pu
          let ugf = fu
        end
        if pu < pm
          let pm = pu
          let ugf = fu
        end
        let found = 1
      end
    end
    let k = k + 1
  end
  set pmdm_$c = "$&pm"
  set ugdm_$c = "$&ugf"
end
* ac3, ac4: CM voltage and current injection
alter @vcid[acmag] = 0
alter @vcvc[acmag] = 1
ac dec 40 10 3g
foreach c tka tkb hla hlb
  let tv_$c = -(v(op_$c) + v(on_$c))/(v(xp_$c) + v(xn_$c))
end
alter @vcvc[acmag] = 0
alter @vcic[acmag] = 1
ac dec 40 10 3g
foreach c tka tkb hla hlb
  let ib = i(vmp_$c) + i(vmn_$c)
  let ti = (2 - ib)/ib
  let tv = ac3.tv_$c
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mg = mag(t)
  let ph = 180/pi*cph(t)
  let n = length(mg)
  let k = 1
  let pm = 0
  let ugf = 0
  let found = 0
  while k < n
    let m1 = mg[k-1]
    let m2 = mg[k]
    if m1 >= 1
      if m2 < 1
        let fr = db(m1)/(db(m1) - db(m2))
        let f1 = real(frequency[k-1])
        let f2 = real(frequency[k])
        let fu = exp(ln(f1) + fr*(ln(f2) - ln(f1)))
        let pu = 180 + ph[k-1] + fr*(ph[k] - ph[k-1])
        if found = 0
          let pm = pu
          let ugf = fu
        end
        if pu < pm
          let pm = pu
          let ugf = fu
        end
        let found = 1
      end
    end
    let k = k + 1
  end
  set pmcm_$c = "$&pm"
  set ugcm_$c = "$&ugf"
end
* each configuration: the worse of its two CMFB states, and its crossover there
let pa = $pmdm_tka
let pb = $pmdm_tkb
let pm_dm_track_deg = pa
let ugf_dm_track_mhz = $ugdm_tka/1e6
if pb < pa
  let pm_dm_track_deg = pb
  let ugf_dm_track_mhz = $ugdm_tkb/1e6
end
echo "pm_dm_track_deg = $&pm_dm_track_deg"
echo "ugf_dm_track_mhz = $&ugf_dm_track_mhz"
let pa = $pmdm_hla
let pb = $pmdm_hlb
let pm_dm_hold_deg = pa
let ugf_dm_hold_mhz = $ugdm_hla/1e6
if pb < pa
  let pm_dm_hold_deg = pb
  let ugf_dm_hold_mhz = $ugdm_hlb/1e6
end
echo "pm_dm_hold_deg = $&pm_dm_hold_deg"
echo "ugf_dm_hold_mhz = $&ugf_dm_hold_mhz"
let pa = $pmcm_tka
let pb = $pmcm_tkb
let pm_cm_track_deg = pa
let ugf_cm_track_mhz = $ugcm_tka/1e6
if pb < pa
  let pm_cm_track_deg = pb
  let ugf_cm_track_mhz = $ugcm_tkb/1e6
end
echo "pm_cm_track_deg = $&pm_cm_track_deg"
echo "ugf_cm_track_mhz = $&ugf_cm_track_mhz"
let pa = $pmcm_hla
let pb = $pmcm_hlb
let pm_cm_hold_deg = pa
let ugf_cm_hold_mhz = $ugcm_hla/1e6
if pb < pa
  let pm_cm_hold_deg = pb
  let ugf_cm_hold_mhz = $ugcm_hlb/1e6
end
echo "pm_cm_hold_deg = $&pm_cm_hold_deg"
echo "ugf_cm_hold_mhz = $&ugf_cm_hold_mhz"
* summary rows
let pm_dm_deg = pm_dm_track_deg
if pm_dm_hold_deg < pm_dm_deg
  let pm_dm_deg = pm_dm_hold_deg
end
echo "pm_dm_deg = $&pm_dm_deg"
let pm_cm_deg = pm_cm_track_deg
if pm_cm_hold_deg < pm_cm_deg
  let pm_cm_deg = pm_cm_hold_deg
end
echo "pm_cm_deg = $&pm_cm_deg"

.endc
.end
