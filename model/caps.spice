gayfeather-cms model block: Cs and Cf of gf_core as built, at 401 kHz
.include spice/gf_channel.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrst vrst 0 1.3
von on 0 {vdd}
xbias vdd 0 0 vbn vbp vcn vcp gf_bias

* a: S1 off, S2 and ARST on, I1P driven: X's own capacitance, and Cf read at L1N through the chopper
* b: S1 on: X's capacitance with Cs, whose difference from a is Cs
xfra vdd 0 sna vrst on cola vbn xa 0 vcm gf_pixel
xcora vdd 0 xa vcm accpa accna 0 on 0 0 0 on 0 0 vbn vbp vcn vcp o1pa o1na l1pa l1na i1pa i1na cf1a gf_core
xfrb vdd 0 snb vrst on colb vbn xb 0 vcm gf_pixel
xcorb vdd 0 xb vcm accpb accnb on 0 0 on 0 on 0 0 vbn vbp vcn vcp o1pb o1nb o1pb o1nb i1pb i1nb cf1b gf_core
vxa xa 0 dc {vdd/2} ac 1
vxb xb 0 dc {vdd/2} ac 1
ccola cola 0 1u
ccolb colb 0 1u
via i1pa 0 dc {vdd/2} ac 1
vina i1na 0 {vdd/2}
vlpa l1pa 0 {vdd/2}
vlna l1na 0 {vdd/2}
* DC only: CMFB #1's node from the outputs' common mode, SN at the reset level, the pixels' held
* sink bias, a's open OTA loaded to VCM (as in the noise bench's capacitor copies)
bcma ncma 0 v=(v(o1pa)+v(o1na))/2 - v(vcm) + v(vbn)
rcma ncma cf1a 1g noisy=0
bcmb ncmb 0 v=(v(o1pb)+v(o1nb))/2 - v(vcm) + v(vbn)
rcmb ncmb cf1b 1g noisy=0
rsna sna vrst 1g noisy=0
rsnb snb vrst 1g noisy=0
rvbha xfra.vbh vbn 1g noisy=0
rvbhb xfrb.vbh vbn 1g noisy=0
roap o1pa vcm 1meg noisy=0
roan o1na vcm 1meg noisy=0

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
op
ac lin 3 1k 401k
let w = 2*pi*frequency[2]
let cs_ff = 1e15 * (imag(-i(vxb)[2]) - imag(-i(vxa)[2])) / w
let cf_ff = 1e15 * abs(imag(i(vlna)[2])) / w
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
.endc
.end
