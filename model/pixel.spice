gayfeather-cms model block: sense node, follower and clamp capacitor onto X
.include spice/gf_channel.spice
.include bench/sensor.spice

.param qe=2000
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrst vrst 0 1.3
vhv hv 0 19.3
vpd pd 0 0
xbias vdd 0 pd vbn vbp vcn vcp gf_bias

* reset to 1 us, clamp to 2 us, then the charge as a 1 ns step at 3 us
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd})
vclamp clamp 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vq q 0 pwl(0 0 3u 0 3.001u {qe/1000})

* S1 on: Cs on X, as at each sampling instant
xfra vdd 0 sna vrst rstb cola vbn xa clamp vcm gf_pixel
xaca vdd 0 xa vcm vcm vcm vcm vcm vcm vcm vdd 0 0 vdd 0 gf_acc
xsna hv sna q gf_sensor

.tran 0.5n 4u
.save v(sna) v(cola) v(xa)
.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
meas tran sn0 find v(sna) at=2.95u
meas tran sn1 find v(sna) at=3.9u
meas tran col0 find v(cola) at=2.95u
meas tran col1 find v(cola) at=3.9u
meas tran xa0 find v(xa) at=2.95u
meas tran xa1 find v(xa) at=3.9u
let x63 = xa0 + 0.632 * (xa1 - xa0)
meas tran t63 when v(xa)=x63 cross=1 from=3u
let v_sens = 19.3 - sn0
let dsn_mv = 1000 * (sn1 - sn0)
let a_sf = (col1 - col0) / (sn1 - sn0)
let r_on = (xa1 - xa0) / (col1 - col0)
let tau_col_ns = 1e9 * (t63 - 3.0005e-6)
echo "v_sens = $&v_sens"
echo "dsn_mv = $&dsn_mv"
echo "a_sf = $&a_sf"
echo "r_on = $&r_on"
echo "tau_col_ns = $&tau_col_ns"
.endc
.end
