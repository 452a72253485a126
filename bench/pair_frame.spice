gayfeather-cms pair_frame: 3000 e into the neighbour (B) and none into this pixel (A), transient on the drawn pair

Vdd vdd 0 {vdd}
Vrst vrst_s 0 1.3
Rrst vrst_s vrst 200
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 200
* reset to 2 us, clamp to 4 us
Vrstb rstb 0 PWL(0 0 2u 0 2.01u {vdd})
Vclamp clamp 0 PWL(0 {vdd} 4u {vdd} 4.01u 0)

* VBN from the bench bias's diode-connected unit at 5 uA
Ibn vdd vbn 5u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

* X loaded by Cs (250 fF MIM to VCM) as in the channel
xpair vdd 0 sna snb vrst rstb vbn clamp vcm cola colb xa xb gf_pixel_pair
XCsa xa vcm sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
XCsb xb vcm sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1

* the same pair with no hit, to take the leakage drift out of X
xref vdd 0 snar snbr vrst rstb vbn clamp vcm colar colbr xar xbr gf_pixel_pair
XCsar xar vcm sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
XCsbr xbr vcm sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1

* 3000 e (1 e = 1.602e-19 C) pulled off the neighbour's SN at a flat 24.03 nA for 20 ns
Ihit snb 0 PWL(0 0 6u 0 6.001u 24.03n 6.019u 24.03n 6.02u 0)

.save v(xa) v(xb) v(sna) v(snb) v(xar) v(xbr) v(snar) v(snbr)

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
tran 2n 9u
meas tran xa0 find v(xa) at=5.9u
meas tran xa1 find v(xa) at=8.9u
meas tran xb0 find v(xb) at=5.9u
meas tran xb1 find v(xb) at=8.9u
meas tran sna0 find v(sna) at=5.9u
meas tran sna1 find v(sna) at=8.9u
meas tran snb0 find v(snb) at=5.9u
meas tran snb1 find v(snb) at=8.9u
meas tran xar0 find v(xar) at=5.9u
meas tran xar1 find v(xar) at=8.9u
meas tran xbr0 find v(xbr) at=5.9u
meas tran xbr1 find v(xbr) at=8.9u
meas tran snar0 find v(snar) at=5.9u
meas tran snar1 find v(snar) at=8.9u
meas tran snbr0 find v(snbr) at=5.9u
meas tran snbr1 find v(snbr) at=8.9u

let dxa = (xa1 - xa0) - (xar1 - xar0)
let dxb = (xb1 - xb0) - (xbr1 - xbr0)
let dsna = (sna1 - sna0) - (snar1 - snar0)
let dsnb = (snb1 - snb0) - (snbr1 - snbr0)
let dxb_mv = -dxb*1e3
let dsnb_mv = -dsnb*1e3
let dxa_uv = dxa*1e6
let drift_xa_uv = (xar1 - xar0)*1e6
let tran_coupling_e = dxa/dxb*3000
let tran_sn_coupling_e = dsna/dsnb*3000
echo "dxb_mv = $&dxb_mv"
echo "dsnb_mv = $&dsnb_mv"
echo "dxa_uv = $&dxa_uv"
echo "drift_xa_uv = $&drift_xa_uv"
echo "tran_coupling_e = $&tran_coupling_e"
echo "tran_sn_coupling_e = $&tran_sn_coupling_e"
.endc
.end
