gayfeather-cms vcm: gf_vcm alone, on-resistance from VCM to VCMI and the current from VCM with VDD at 0

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
* swept offset around VCM, and the VCMI end 10 mV above it
Vv nv vcm 0
Vd nvd nv 10m

* on: VCMI through an ammeter at V + 10 mV, VCM at V
Xon vdd 0 nv on_vcmi gf_vcm
Von nvd on_vcmi 0

* supply down: VCMI held at VSS, which the TGs' junctions would nearly do
Xoff 0 0 off_vcm 0 gf_vcm
Voff nv off_vcm 0

.dc Vv -0.3 0.3001 0.05

.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
let r_on = 10m / abs(i(von)) / 1e3
* point 6 of the sweep is VCM = vdd/2 itself. An nfet alone cannot pass the upper end of the
* sweep at low supply, so the worst over +-0.3 V is printed beside it, not judged.
let ron_vcm_kohm = r_on[6]
let ron_vcm_worst_kohm = vecmax(r_on)
let ioff_vcm_na = vecmax(abs(i(voff))) * 1e9
echo "ron_vcm_kohm = $&ron_vcm_kohm"
echo "ron_vcm_worst_kohm = $&ron_vcm_worst_kohm"
echo "ioff_vcm_na = $&ioff_vcm_na"
.endc
.end
