* loop_acc: OTA #1 (gf_ota) + gf_cmfb #1 + gf_bias, loop gain of every accumulate configuration
*
* What it prints (architecture.md 4.6; rows pm_acc, pm_acc_cm, pm_acc_rst):
*   pm_dm_deg  worst DM phase margin over transfer, hold between transfers, hold with Ch (FTRK)
*   pm_cm_deg  worst CM phase margin over the same three
*   pm_rst_deg worst of DM and CM in reset (ARST, unity gain)
*   pm_{dm,cm}_{transfer,hold,holdch,reset}_deg and ugf_..._mhz: each configuration (the worse of
*   its two CMFB refresh states, and its crossover there)
*   a0_db: OTA DC gain at balance; a0_swing_db: the lower DC gain at +-0.3 V differential output
*   iota_ua: OTA supply current; iota_cmfb_ua: OTA plus its CMFB with the refresh running at 4 MHz
*   (both from a transient, positive numbers)
*
* Method: Middlebrook's double injection, in Tian's form, at the OTA's output pins (every loop, the
* CMFB's included, passes there): a series voltage injection (B source between OP and XP) and a shunt
* current injection (into OP), two .ac runs each; Tv = -vA/vB, Ti = iA/iB, T = (Tv Ti - 1)/(Tv + Ti + 2). Differential injection gives the
* DM loop, common injection the CM loop. All injections are 0 at DC, so the operating point stays.
* Every configuration is its own copy of (gf_bias, gf_ota, gf_cmfb) in each CMFB refresh state:
* "a" = C1 on (Cr off the outputs: the lightest load) and "b" = C2 on (Cr in parallel with Cc).
*
* Accumulator network (kit MIM, model C = 2 fF/um^2 (W+0.15)(L+0.15)): Cs = 250 fF (W=L=11.03),
* Cf = 300 fF per side (12.1), Ch = 500 fF per side (15.66). Polarity: OUTP - OUTN = A (INP - INN),
* so Cf runs OUTP -> INN and OUTN -> INP.
*   transfer (S2): Cs floating across the summing nodes through the two S2 TGs, Cf per side
*   hold between transfers: Cf only
*   hold with Ch during FTRK: Cf, plus Ch per side through the FA track TG into OTA #2's virtual
*     ground (a quiet node: VCM)
*   reset (ARST): each output tied to its summing node through the ARST TG; Cf shorted, left out
* Switch estimates (ss_cold on-resistance, the worst, used at every corner, so pessimistic at the
* others; with ideal switches every margin is 85-87 deg): gf_acc's chopper TGs
* in series with each OTA input and output and its ARST TGs (2.0/4.0 lvt: <= 7.2 kOhm, gf_acc.sch),
* the S2 and FA track TGs at the plan's bar for the Cs and Ch paths (20 kOhm). As in gf_core, the
* CMFB senses the OTA side of the output chopper. Capacitance estimates: 15 fF per summing node
* (S2, ARST and chopper junctions, wire), 5 fF at each OTA input and output (gf_core's wire loads),
* 10 fF per accumulator output ACCP/ACCN (gf_channel's wire to the flip-around).
*
* Bench-only DC helpers (not circuit; only capacitors hold these nodes at DC):
*   1 GOhm across each Cf reproduces ARST's DC solution (summing node = output); pole ~0.5 kHz.
*   VCMFB: 1 GOhm from a source at Vout_cm - VCM + VBN, the solution that the refresh keeps (Cc
*   holds VCM - VBN). 1 GOhm rather than 1e12 so that pA of switch leakage at ff_hot cannot move
*   the .op; its pole (~1 kHz) is far below every crossover.
*
* gf_ota sizes and reasons (also beside each device in xschem/gf_ota.sch):
*   MIN1/2 nfet_01v8_lvt W=10 (nf=2) L=0.5, 10 uA each: lvt required (input CM 0.81 V at 1.62 V);
*     weak inversion for gm/I; W=10 keeps the tail Vds ~0.2 V at ss_cold and the gate capacitance
*     small against the chopper TG resistance (that pole sets the reset margin)
*   MT tail 20 uA: 4 contract units nfet W=2 L=1 on VBN
*   MP1/2 folding sources 15 uA (10 input + 5 branch): 3 contract units pfet W=4 L=1 on VBP
*   MPC1/2 PMOS cascodes 5 uA: contract W=4 L=0.5 on VCP; MNC1/2 NMOS cascodes: W=2 L=0.5 on VCN
*   MNS1/2 sinks 5 uA on VCMFB: same unit as VBN, so VCMFB = VBN at balance
*   5 uA branches (not 10): halves the output conductance, +2.4 dB of A0 at ss_hot
*   CLP/CLN 750 fF MIM per side: puts the crossover of the light-load configurations (reset, hold)
*     below the folding-node pole and the pole of the chopper TGs with the OTA input capacitance
* gf_cmfb: Cc 100 fF per side, Cr 125 fF per side (error x Cc/(Cc+Cr) per 250 ns refresh: 1% in
*   under 2 us from VCMFB at VSS); lvt TGs 0.84/1.68 (mid-rail at ss_cold); PD NMOS 0.42/1.
.param cs_w=11.03 cf_w=12.1 ch_w=15.66
.param rchop=7.2k rarst=7.2k rs2=20k rfa=20k
.param csum=15f cgin=5f cwo=5f cwa=10f
.param swing=0.3

* One loop copy: bias (gf_bias, PD low), OTA, CMFB, the loop break and the bench-only DC helper.
* Ports: supply, VCM, the four injection controls, the CMFB phases, the B side of the break where
* the CMFB senses (NP NN, OTA side of the output chopper, as in gf_core), the accumulator nodes
* (AP AN: ACCP/ACCN), the summing nodes (IP IN), the A side (OP ON) and the B side (XP XN).
.subckt oloop VDD VSS VCM CVD CVC CID CIC C1 C2 NP NN AP AN IP IN OP ON XP XN
xb VDD VSS VSS vbn vbp vcn vcp gf_bias
* ammeters: OTA and CMFB supplies
Vio VDD vdd_ota 0
Vic VDD vdd_cmfb 0
xota vdd_ota VSS gip gin OP ON vbn vbp vcn vcp vcmfb gf_ota
* loop break at the OTA pins: OP/ON = A side, XP/XN = B side (0 V at DC); the deck's ammeters
* Vmp/Vmn join XP/XN to NP/NN
Bvp XP OP V = 0.5*v(CVD) + v(CVC)
Bvn XN ON V = -0.5*v(CVD) + v(CVC)
Bip VSS OP I = 0.5*v(CID) + v(CIC)
Bin VSS ON I = -0.5*v(CID) + v(CIC)
xcm vdd_cmfb VSS NP NN VCM vbn vcmfb C1 C2 VSS gf_cmfb
* gf_acc's chopper TGs between the OTA and the accumulator (estimate: see .param)
Rcip IP gip {rchop}
Rcin IN gin {rchop}
Rcop NP AP {rchop}
Rcon NN AN {rchop}
* bench-only DC helper for VCMFB (see the header)
Bref nref VSS V = 0.5*(v(NP) + v(NN)) - v(VCM) + v(vbn)
Rref nref vcmfb 1e9
* wiring and switch-junction estimates (see .param)
Cwp NP VSS {cwo}
Cwn NN VSS {cwo}
Cap AP VSS {cwa}
Can AN VSS {cwa}
Csp IP VSS {csum}
Csn IN VSS {csum}
Cgp gip VSS {cgin}
Cgn gin VSS {cgin}
.ends

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
* injection controls (AC only, 0 at DC): DM voltage, CM voltage, DM current, CM current
Vcvd cvd 0 dc 0 ac 0
Vcvc cvc 0 dc 0 ac 0
Vcid cid 0 dc 0 ac 0
Vcic cic 0 dc 0 ac 0
* transfer (S2)
xtra vdd 0 vcm cvd cvc cid cic vdd 0 np_tra nn_tra ap_tra an_tra ip_tra in_tra op_tra on_tra xp_tra xn_tra oloop
Vmp_tra xp_tra np_tra 0
Vmn_tra xn_tra nn_tra 0
XCfp_tra in_tra ap_tra sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
XCfn_tra ip_tra an_tra sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
Rdp_tra ap_tra in_tra 1e9
Rdn_tra an_tra ip_tra 1e9
XCs_tra csa_tra csb_tra sky130_fd_pr__cap_mim_m3_1 W={cs_w} L={cs_w} MF=1 m=1
Rsa_tra ip_tra csa_tra {rs2}
Rsb_tra csb_tra in_tra {rs2}
xtrb vdd 0 vcm cvd cvc cid cic 0 vdd np_trb nn_trb ap_trb an_trb ip_trb in_trb op_trb on_trb xp_trb xn_trb oloop
Vmp_trb xp_trb np_trb 0
Vmn_trb xn_trb nn_trb 0
XCfp_trb in_trb ap_trb sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
XCfn_trb ip_trb an_trb sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
Rdp_trb ap_trb in_trb 1e9
Rdn_trb an_trb ip_trb 1e9
XCs_trb csa_trb csb_trb sky130_fd_pr__cap_mim_m3_1 W={cs_w} L={cs_w} MF=1 m=1
Rsa_trb ip_trb csa_trb {rs2}
Rsb_trb csb_trb in_trb {rs2}
* hold between transfers (Cf only)
xhda vdd 0 vcm cvd cvc cid cic vdd 0 np_hda nn_hda ap_hda an_hda ip_hda in_hda op_hda on_hda xp_hda xn_hda oloop
Vmp_hda xp_hda np_hda 0
Vmn_hda xn_hda nn_hda 0
XCfp_hda in_hda ap_hda sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
XCfn_hda ip_hda an_hda sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
Rdp_hda ap_hda in_hda 1e9
Rdn_hda an_hda ip_hda 1e9
xhdb vdd 0 vcm cvd cvc cid cic 0 vdd np_hdb nn_hdb ap_hdb an_hdb ip_hdb in_hdb op_hdb on_hdb xp_hdb xn_hdb oloop
Vmp_hdb xp_hdb np_hdb 0
Vmn_hdb xn_hdb nn_hdb 0
XCfp_hdb in_hdb ap_hdb sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
XCfn_hdb ip_hdb an_hdb sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
Rdp_hdb ap_hdb in_hdb 1e9
Rdn_hdb an_hdb ip_hdb 1e9
* hold with Ch during FTRK (Ch into OTA #2's virtual ground, a quiet node)
xhca vdd 0 vcm cvd cvc cid cic vdd 0 np_hca nn_hca ap_hca an_hca ip_hca in_hca op_hca on_hca xp_hca xn_hca oloop
Vmp_hca xp_hca np_hca 0
Vmn_hca xn_hca nn_hca 0
XCfp_hca in_hca ap_hca sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
XCfn_hca ip_hca an_hca sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
Rdp_hca ap_hca in_hca 1e9
Rdn_hca an_hca ip_hca 1e9
XChp_hca vcm chp_hca sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
XChn_hca vcm chn_hca sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
Rfp_hca ap_hca chp_hca {rfa}
Rfn_hca an_hca chn_hca {rfa}
xhcb vdd 0 vcm cvd cvc cid cic 0 vdd np_hcb nn_hcb ap_hcb an_hcb ip_hcb in_hcb op_hcb on_hcb xp_hcb xn_hcb oloop
Vmp_hcb xp_hcb np_hcb 0
Vmn_hcb xn_hcb nn_hcb 0
XCfp_hcb in_hcb ap_hcb sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
XCfn_hcb ip_hcb an_hcb sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_w} MF=1 m=1
Rdp_hcb ap_hcb in_hcb 1e9
Rdn_hcb an_hcb ip_hcb 1e9
XChp_hcb vcm chp_hcb sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
XChn_hcb vcm chn_hcb sky130_fd_pr__cap_mim_m3_1 W={ch_w} L={ch_w} MF=1 m=1
Rfp_hcb ap_hcb chp_hcb {rfa}
Rfn_hcb an_hcb chn_hcb {rfa}
* reset (ARST, unity gain)
xrsa vdd 0 vcm cvd cvc cid cic vdd 0 np_rsa nn_rsa ap_rsa an_rsa ip_rsa in_rsa op_rsa on_rsa xp_rsa xn_rsa oloop
Vmp_rsa xp_rsa np_rsa 0
Vmn_rsa xn_rsa nn_rsa 0
Rap_rsa ap_rsa in_rsa {rarst}
Ran_rsa an_rsa ip_rsa {rarst}
xrsb vdd 0 vcm cvd cvc cid cic 0 vdd np_rsb nn_rsb ap_rsb an_rsb ip_rsb in_rsb op_rsb on_rsb xp_rsb xn_rsb oloop
Vmp_rsb xp_rsb np_rsb 0
Vmn_rsb xn_rsb nn_rsb 0
Rap_rsb ap_rsb in_rsb {rarst}
Ran_rsb an_rsb ip_rsb {rarst}
* DC gain at the swing edges: reset copies (C1 state) with a DC differential offset in the tie
xgp vdd 0 vcm cvd cvc cid cic vdd 0 np_gp nn_gp ap_gp an_gp ip_gp in_gp op_gp on_gp xp_gp xn_gp oloop
Vmp_gp xp_gp np_gp 0
Vmn_gp xn_gp nn_gp 0
Vop_gp ap_gp in_gp {1*swing/2}
Von_gp an_gp ip_gp {-1*swing/2}
xgm vdd 0 vcm cvd cvc cid cic vdd 0 np_gm nn_gm ap_gm an_gm ip_gm in_gm op_gm on_gm xp_gm xn_gm oloop
Vmp_gm xp_gm np_gm 0
Vmn_gm xn_gm nn_gm 0
Vop_gm ap_gm in_gm {-1*swing/2}
Von_gm an_gm ip_gm {1*swing/2}
* supply current with the refresh running (4 MHz, non-overlapping C1/C2), reset configuration
Vc1 c1 0 PULSE({vdd} 0 62.5n 1n 1n 186.5n 250n)
Vc2 c2 0 PULSE(0 {vdd} 125n 1n 1n 61.5n 250n)
xck vdd 0 vcm 0 0 0 0 c1 c2 np_ck nn_ck ap_ck an_ck ip_ck in_ck op_ck on_ck np_ck nn_ck oloop
Rap_ck ap_ck in_ck {rarst}
Ran_ck an_ck ip_ck {rarst}

.save v(op_tra) v(on_tra) v(xp_tra) v(xn_tra) i(vmp_tra) i(vmn_tra) v(op_trb) v(on_trb) v(xp_trb) v(xn_trb) i(vmp_trb) i(vmn_trb)
.save v(op_hda) v(on_hda) v(xp_hda) v(xn_hda) i(vmp_hda) i(vmn_hda) v(op_hdb) v(on_hdb) v(xp_hdb) v(xn_hdb) i(vmp_hdb) i(vmn_hdb)
.save v(op_hca) v(on_hca) v(xp_hca) v(xn_hca) i(vmp_hca) i(vmn_hca) v(op_hcb) v(on_hcb) v(xp_hcb) v(xn_hcb) i(vmp_hcb) i(vmn_hcb)
.save v(op_rsa) v(on_rsa) v(xp_rsa) v(xn_rsa) i(vmp_rsa) i(vmn_rsa) v(op_rsb) v(on_rsb) v(xp_rsb) v(xn_rsb) i(vmp_rsb) i(vmn_rsb)
.save v(op_rsa) v(on_rsa) v(ip_rsa) v(in_rsa)
.save v(op_gp) v(on_gp) v(ip_gp) v(in_gp) i(vmp_gp) i(vmn_gp) v(xp_gp) v(xn_gp) v(op_gm) v(on_gm) v(ip_gm) v(in_gm) i(vmp_gm) i(vmn_gm) v(xp_gm) v(xn_gm)
.save v.xrsa.vio#branch v.xck.vio#branch v.xck.vic#branch

.control
set noaskquit
op
* ac1: DM voltage injection
alter @vcvd[acmag] = 1
ac dec 40 10 3g
foreach c tra trb hda hdb hca hcb rsa rsb
  let tv_$c = -(v(op_$c) - v(on_$c))/(v(xp_$c) - v(xn_$c))
end
* DC gain: vod/vid of the reset copies at 10 Hz (ac1 is DM-driven)
let a0v = mag((v(op_rsa) - v(on_rsa))/(v(ip_rsa) - v(in_rsa)))
let agp = mag((v(op_gp) - v(on_gp))/(v(ip_gp) - v(in_gp)))
let agm = mag((v(op_gm) - v(on_gm))/(v(ip_gm) - v(in_gm)))
let a0_db = db(a0v[0])
let a0_swing_db = db(agp[0])
if agm[0] < agp[0]
  let a0_swing_db = db(agm[0])
end
echo "a0_db = $&a0_db"
echo "a0_swing_db = $&a0_swing_db"
* ac2: DM current injection (the ac1 vectors are read from plot ac1)
alter @vcvd[acmag] = 0
alter @vcid[acmag] = 1
ac dec 40 10 3g
foreach c tra trb hda hdb hca hcb rsa rsb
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
foreach c tra trb hda hdb hca hcb rsa rsb
  let tv_$c = -(v(op_$c) + v(on_$c))/(v(xp_$c) + v(xn_$c))
end
alter @vcvc[acmag] = 0
alter @vcic[acmag] = 1
ac dec 40 10 3g
foreach c tra trb hda hdb hca hcb rsa rsb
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
let pa = $pmdm_tra
let pb = $pmdm_trb
let pm_dm_transfer_deg = pa
let ugf_dm_transfer_mhz = $ugdm_tra/1e6
if pb < pa
  let pm_dm_transfer_deg = pb
  let ugf_dm_transfer_mhz = $ugdm_trb/1e6
end
echo "pm_dm_transfer_deg = $&pm_dm_transfer_deg"
echo "ugf_dm_transfer_mhz = $&ugf_dm_transfer_mhz"
let pa = $pmdm_hda
let pb = $pmdm_hdb
let pm_dm_hold_deg = pa
let ugf_dm_hold_mhz = $ugdm_hda/1e6
if pb < pa
  let pm_dm_hold_deg = pb
  let ugf_dm_hold_mhz = $ugdm_hdb/1e6
end
echo "pm_dm_hold_deg = $&pm_dm_hold_deg"
echo "ugf_dm_hold_mhz = $&ugf_dm_hold_mhz"
let pa = $pmdm_hca
let pb = $pmdm_hcb
let pm_dm_holdch_deg = pa
let ugf_dm_holdch_mhz = $ugdm_hca/1e6
if pb < pa
  let pm_dm_holdch_deg = pb
  let ugf_dm_holdch_mhz = $ugdm_hcb/1e6
end
echo "pm_dm_holdch_deg = $&pm_dm_holdch_deg"
echo "ugf_dm_holdch_mhz = $&ugf_dm_holdch_mhz"
let pa = $pmdm_rsa
let pb = $pmdm_rsb
let pm_dm_reset_deg = pa
let ugf_dm_reset_mhz = $ugdm_rsa/1e6
if pb < pa
  let pm_dm_reset_deg = pb
  let ugf_dm_reset_mhz = $ugdm_rsb/1e6
end
echo "pm_dm_reset_deg = $&pm_dm_reset_deg"
echo "ugf_dm_reset_mhz = $&ugf_dm_reset_mhz"
let pa = $pmcm_tra
let pb = $pmcm_trb
let pm_cm_transfer_deg = pa
let ugf_cm_transfer_mhz = $ugcm_tra/1e6
if pb < pa
  let pm_cm_transfer_deg = pb
  let ugf_cm_transfer_mhz = $ugcm_trb/1e6
end
echo "pm_cm_transfer_deg = $&pm_cm_transfer_deg"
echo "ugf_cm_transfer_mhz = $&ugf_cm_transfer_mhz"
let pa = $pmcm_hda
let pb = $pmcm_hdb
let pm_cm_hold_deg = pa
let ugf_cm_hold_mhz = $ugcm_hda/1e6
if pb < pa
  let pm_cm_hold_deg = pb
  let ugf_cm_hold_mhz = $ugcm_hdb/1e6
end
echo "pm_cm_hold_deg = $&pm_cm_hold_deg"
echo "ugf_cm_hold_mhz = $&ugf_cm_hold_mhz"
let pa = $pmcm_hca
let pb = $pmcm_hcb
let pm_cm_holdch_deg = pa
let ugf_cm_holdch_mhz = $ugcm_hca/1e6
if pb < pa
  let pm_cm_holdch_deg = pb
  let ugf_cm_holdch_mhz = $ugcm_hcb/1e6
end
echo "pm_cm_holdch_deg = $&pm_cm_holdch_deg"
echo "ugf_cm_holdch_mhz = $&ugf_cm_holdch_mhz"
let pa = $pmcm_rsa
let pb = $pmcm_rsb
let pm_cm_reset_deg = pa
let ugf_cm_reset_mhz = $ugcm_rsa/1e6
if pb < pa
  let pm_cm_reset_deg = pb
  let ugf_cm_reset_mhz = $ugcm_rsb/1e6
end
echo "pm_cm_reset_deg = $&pm_cm_reset_deg"
echo "ugf_cm_reset_mhz = $&ugf_cm_reset_mhz"
* summary rows
let pm_dm_deg = pm_dm_transfer_deg
if pm_dm_hold_deg < pm_dm_deg
  let pm_dm_deg = pm_dm_hold_deg
end
if pm_dm_holdch_deg < pm_dm_deg
  let pm_dm_deg = pm_dm_holdch_deg
end
echo "pm_dm_deg = $&pm_dm_deg"
let pm_cm_deg = pm_cm_transfer_deg
if pm_cm_hold_deg < pm_cm_deg
  let pm_cm_deg = pm_cm_hold_deg
end
if pm_cm_holdch_deg < pm_cm_deg
  let pm_cm_deg = pm_cm_holdch_deg
end
echo "pm_cm_deg = $&pm_cm_deg"
let pm_rst_deg = pm_dm_reset_deg
if pm_cm_reset_deg < pm_rst_deg
  let pm_rst_deg = pm_cm_reset_deg
end
echo "pm_rst_deg = $&pm_rst_deg"
* supply currents from a transient: 1 us (four refresh cycles), the charge drawn over the whole run
tran 0.5n 1u
let qo1 = integ(i(v.xrsa.vio))
let qo2 = integ(i(v.xck.vio))
let qc2 = integ(i(v.xck.vic))
let nt = length(time) - 1
let iota_ua = qo1[nt]/time[nt]*1e6
let iota_cmfb_ua = (qo2[nt] + qc2[nt])/time[nt]*1e6
echo "iota_ua = $&iota_ua"
echo "iota_cmfb_ua = $&iota_cmfb_ua"
.endc
.end
