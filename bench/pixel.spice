gayfeather-cms pixel: gf_pixel alone, SN's whole capacitance and the follower's gain from .ac at 100 kHz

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

* C: COL held at AC ground, where every capacitance on SN counts whole, the follower's Cgs included
xc vdd 0 snc vrst rstb colc vbn xc clamp vcm gf_pixel
Ccolc colc 0 1u
Ic 0 snc dc 0 ac 1

* A: COL on its own sink and band limit
xa vdd 0 sna vrst rstb cola vbn xa clamp vcm gf_pixel
Ia 0 sna dc 0 ac 1

* DC paths far above the nodes' impedance at 100 kHz for SN, X and the held sink bias, which float
* with reset, clamp and the bias sample off. X and vbh get only 1 GOhm, because gmin (1 pS on every
* junction) would halve vbh against 1 TOhm and starve the sink.
Rsnc snc vrst 1T noisy=0
Rsna sna vrst 1T noisy=0
Rxc xc vcm 1g noisy=0
Rxa xa vcm 1g noisy=0
Rvbhc xc.vbh vbn 1g noisy=0
Rvbha xa.vbh vbn 1g noisy=0

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*frequency
let c_sn_ff = imag(1/v(snc))/w*1e15
let a_sf = mag(v(cola)/v(sna))
echo "c_sn_ff = $&c_sn_ff"
echo "a_sf = $&a_sf"
.endc
.end
