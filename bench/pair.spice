gayfeather-cms pair: coupling from the neighbour (B) into this pixel (A), .ac on the drawn pair at 10 kHz

Vdd vdd 0 {vdd}
Vrst vrst_s 0 1.3
Rrst vrst_s vrst 200
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 200
* reset and clamp off
Vrstb rstb 0 {vdd}
Vclamp clamp 0 0

* VBN from the bench bias's diode-connected unit at 5 uA
Ibn vdd vbn 5u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

xpair vdd 0 sna snb vrst rstb vbn clamp vcm cola colb xa xb gf_pixel_pair

* signal into the neighbour's SN only
Ib 0 snb dc 0 ac 1

* DC paths for the nodes that float with reset, clamp and the bias sample off. SN gets 1 TOhm
* against its 4 GOhm at 10 kHz. X and vbh get 1 GOhm against 4 MOhm (X on Ccl) and 30 MOhm (vbh on
* CSH), because gmin on every junction would pull a 1 TOhm hold off its level and starve the sink.
Rsna sna vrst 1T noisy=0
Rsnb snb vrst 1T noisy=0
Rxa xa vcm 1g noisy=0
Rxb xb vcm 1g noisy=0
Rvbha xpair.xa_vbh vbn 1g noisy=0
Rvbhb xpair.xb_vbh vbn 1g noisy=0

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
op
let vsn_a = v(sna)
let vcol_a = v(cola)
let vx_a = v(xa)
let vbn = v(vbn)
let vbh_a = v(xpair.xa_vbh)
let vbh_b = v(xpair.xb_vbh)
echo "vsn_a = $&vsn_a"
echo "vcol_a = $&vcol_a"
echo "vx_a = $&vx_a"
echo "vbn = $&vbn"
echo "vbh_a = $&vbh_a"
echo "vbh_b = $&vbh_b"

ac lin 1 10k 10k
let x_ratio = mag(v(xa)/v(xb))
let sn_ratio = mag(v(sna)/v(snb))
let coupling_e = x_ratio*3000
let sn_coupling_e = sn_ratio*3000
let a_sf_b = mag(v(colb)/v(snb))
let w = 2*pi*frequency
let c_sn_b_ff = imag(1/v(snb))/w*1e15
echo "x_ratio = $&x_ratio"
echo "sn_ratio = $&sn_ratio"
echo "a_sf_b = $&a_sf_b"
echo "c_sn_b_ff = $&c_sn_b_ff"
echo "coupling_e = $&coupling_e"
echo "sn_coupling_e = $&sn_coupling_e"
.endc
.end
