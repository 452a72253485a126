gayfeather-cms cmfb: gf_cmfb alone, VCMFB convergence after PD release
Vdd vdd 0 {vdd}
Vcm vcm_s 0 {vdd/2}
Rvcm vcm_s vcm 200
Vbn vbn 0 0.65
* outputs: common mode VCM + 50 mV, +-0.1 V each side
Vop outp 0 {vdd/2 + 0.05 + 0.1}
Von outn 0 {vdd/2 + 0.05 - 0.1}
* PD release at 200 ns
Vpd pd 0 PWL(0 {vdd} 200n {vdd} 201n 0)
* 4 MHz refresh from half a tick after release: 2.2 us and 6.2 us fall mid-gap after C2
Vc1 c1 0 PULSE(0 {vdd} 231.25n 1n 1n 61.5n 250n)
Vc2 c2 0 PULSE(0 {vdd} 356.25n 1n 1n 61.5n 250n)
Xdut vdd 0 outp outn vcm vbn vcmfb c1 c2 pd gf_cmfb

.tran 0.5n 6.25u 0 1n
.save v(vcmfb)
.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
meas tran v_start find v(vcmfb) at=200n
meas tran v_2us find v(vcmfb) at=2.2u
meas tran vcmfb_final find v(vcmfb) at=6.2u
let conv_err_pct = 100 * abs(v_2us - vcmfb_final) / abs(vcmfb_final - v_start)
echo "vcmfb_final = $&vcmfb_final"
echo "conv_err_pct = $&conv_err_pct"
.endc
.end
