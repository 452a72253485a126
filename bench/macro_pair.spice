gayfeather-cms macro_pair: coupling from the left neighbour macro (B) into this one (A), .ac at 100 kHz
* Three runs, each one group of B's moving nets: its SN (which moves its COL and X), its ACCP/ACCN
* and its OUTP/OUTN, the last two at the swing of a 3000 e frame (0.15 V a side). Read in A: X
* (referred by X's own volts per electron), ACCP - ACCN and OUTP - OUTN (referred by 90 uV/e, the
* lowest gain the specification allows). coupling_e: the magnitudes of all nine added.
.include spice/gf_channel_pair.spice
.include bench/sensor.spice

vdd vdd 0 {vdd}
vcm_h vcm_s 0 {vdd/2}
rvcm vcm_s vcm 200
vrst_h vrst_s 0 1.3
rvrst vrst_s vrst 200
vhv hv 0 19.3
von on 0 {vdd}
vq0 q0 0 0

* both macros hold: reset, clamp, S1, S2, ARST and PRST off, refresh in its first phase, FHLD on
xp vdd 0 sna vrst vcm 0 on 0 0 0 0 0 0 on 0 on 0 0 on outpa outna
+ snb vrst vcm 0 on 0 0 0 0 0 0 on 0 on 0 0 on outpb outnb gf_channel_pair
xsa hv sna q0 gf_sensor
xsb hv snb q0 gf_sensor
cadcpa outpa 0 1p
cadcna outna 0 1p
cadcpb outpb 0 1p
cadcnb outnb 0 1p

* aggressors, switched on one group a run: B's SN by current; B's accumulator and output nodes
* through 1 F, which holds them at 100 kHz and leaves their operating point alone
iinj 0 snb dc 0 ac 0
vap nap 0 dc 0 ac 0
van nan 0 dc 0 ac 0 180
cap nap xp.xb_accp 1
can nan xp.xb_accn 1
vop nop 0 dc 0 ac 0
von2 non 0 dc 0 ac 0 180
cop nop outpb 1
con non outnb 1

* DC paths for the nodes that float in this state, each far above its node's impedance at 100 kHz:
* SN 1 TOhm (110 MOhm), X and the sampled sink bias 1 GOhm (0.4 and 3 MOhm), OTA #1's summing
* nodes to their ARST partners 100 MOhm (Cf 5 MOhm; 1 GOhm failed the operating point in the noise
* bench), Cs's plates 1 GOhm (0.3 pF, 5 MOhm), OTA #2's outputs to their hold inputs 1 GOhm
.option gmin=1e-10 itl1=400
rsna sna vrst 1T noisy=0
rsnb snb vrst 1T noisy=0
rxa xp.xa_x xp.xa_vcmi 1g noisy=0
rxb xp.xb_x xp.xb_vcmi 1g noisy=0
rvbha xp.xa_xpix_vbh xp.xa_vbn 1g noisy=0
rvbhb xp.xb_xpix_vbh xp.xb_vbn 1g noisy=0
rsmpa xp.xa_i1p xp.xa_accp 100meg noisy=0
rsmna xp.xa_i1n xp.xa_accn 100meg noisy=0
rsmpb xp.xb_i1p xp.xb_accp 100meg noisy=0
rsmnb xp.xb_i1n xp.xb_accn 100meg noisy=0
rpaa xp.xa_xcore_xacc_pa xp.xa_vcmi 1g noisy=0
rpba xp.xa_xcore_xacc_pb xp.xa_vcmi 1g noisy=0
rpab xp.xb_xcore_xacc_pa xp.xb_vcmi 1g noisy=0
rpbb xp.xb_xcore_xacc_pb xp.xb_vcmi 1g noisy=0
rh2pa outpa xp.xa_i2n 1g noisy=0
rh2na outna xp.xa_i2p 1g noisy=0
rh2pb outpb xp.xb_i2n 1g noisy=0
rh2nb outnb xp.xb_i2p 1g noisy=0
* CMFB nodes at their refresh solution VCMFB = Vout,cm - VCM + VBN
bc1a nc1a 0 v=(v(xp.xa_o1p)+v(xp.xa_o1n))/2 - v(xp.xa_vcmi) + v(xp.xa_vbn)
rc1a nc1a xp.xa_cf1 1g noisy=0
bc1b nc1b 0 v=(v(xp.xb_o1p)+v(xp.xb_o1n))/2 - v(xp.xb_vcmi) + v(xp.xb_vbn)
rc1b nc1b xp.xb_cf1 1g noisy=0
bc2a nc2a 0 v=(v(outpa)+v(outna))/2 - v(xp.xa_vcmi) + v(xp.xa_vbn)
rc2a nc2a xp.xa_cf2 1g noisy=0
bc2b nc2b 0 v=(v(outpb)+v(outnb))/2 - v(xp.xb_vcmi) + v(xp.xb_vbn)
rc2b nc2b xp.xb_cf2 1g noisy=0

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
op
let vx_a = v(xp.xa_x)
let vacc_a = v(xp.xa_accp) - v(xp.xa_accn)
let vout_a = v(outpa) - v(outna)
let vcm_acc_a = (v(xp.xa_accp) + v(xp.xa_accn))/2
let vcm_out_a = (v(outpa) + v(outna))/2
echo "vx_a = $&vx_a"
echo "vacc_a = $&vacc_a"
echo "vout_a = $&vout_a"
echo "vcm_acc_a = $&vcm_acc_a"
echo "vcm_out_a = $&vcm_out_a"

* run 1: 1 A into B's SN; n1 electrons a cycle at 100 kHz
alter @iinj[acmag] = 1
ac lin 1 100k 100k
let n1 = 1/(2*pi*100e3*1.602e-19)
let kx = mag(v(xp.xb_x))/n1
let ksn = mag(v(snb))/n1
let s1 = 3000/n1
let sn_x_e = mag(v(xp.xa_x))*s1/kx
let sn_acc_e = mag(v(xp.xa_accp) - v(xp.xa_accn))*s1/90e-6
let sn_out_e = mag(v(outpa) - v(outna))*s1/90e-6
let sn_sn_e = mag(v(sna))*s1/ksn
* keep run 1's figures as variables: each ac run opens a plot of its own
set kx = "$&kx"
set sn_x_e = "$&sn_x_e"
set sn_acc_e = "$&sn_acc_e"
set sn_out_e = "$&sn_out_e"
set sn_sn_e = "$&sn_sn_e"
alter @iinj[acmag] = 0

* run 2: B's ACCP/ACCN, 0.15 V a side
alter @vap[acmag] = 0.15
alter @van[acmag] = 0.15
ac lin 1 100k 100k
let acc_x_e = mag(v(xp.xa_x))/$kx
let acc_acc_e = mag(v(xp.xa_accp) - v(xp.xa_accn))/90e-6
let acc_out_e = mag(v(outpa) - v(outna))/90e-6
set acc_x_e = "$&acc_x_e"
set acc_acc_e = "$&acc_acc_e"
set acc_out_e = "$&acc_out_e"
alter @vap[acmag] = 0
alter @van[acmag] = 0

* run 3: B's OUTP/OUTN, 0.15 V a side
alter @vop[acmag] = 0.15
alter @von2[acmag] = 0.15
ac lin 1 100k 100k
let out_x_e = mag(v(xp.xa_x))/$kx
let out_acc_e = mag(v(xp.xa_accp) - v(xp.xa_accn))/90e-6
let out_out_e = mag(v(outpa) - v(outna))/90e-6

let x_e = $sn_x_e + $acc_x_e + out_x_e
let acc_e = $sn_acc_e + $acc_acc_e + out_acc_e
let out_e = $sn_out_e + $acc_out_e + out_out_e
let coupling_e = x_e + acc_e + out_e
let kx_uv_e = $kx*1e6
echo "kx_uv_e = $&kx_uv_e"
echo "sn_sn_e = $sn_sn_e"
echo "sn_x_e = $sn_x_e"
echo "sn_acc_e = $sn_acc_e"
echo "sn_out_e = $sn_out_e"
echo "acc_x_e = $acc_x_e"
echo "acc_acc_e = $acc_acc_e"
echo "acc_out_e = $acc_out_e"
echo "out_x_e = $&out_x_e"
echo "out_acc_e = $&out_acc_e"
echo "out_out_e = $&out_out_e"
echo "x_e = $&x_e"
echo "acc_e = $&acc_e"
echo "out_e = $&out_e"
echo "coupling_e = $&coupling_e"
.endc
.end
