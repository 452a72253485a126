gayfeather-cms frame: conversion gain and pedestal from a dark frame and a 2000 e frame
* START held: frames back to back from the end of the wake time; output read mid-VALID
* hit_in_slot: the charge pulse lies between SGN's rise and the first after-sample
.include bench/fixture.spice
.include bench/timing.spice

vpd pd_a 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
vstart start_a 0 {vdd}
* collected charge: 1 V on q = 1000 e; 2000 e as a 20 ns ramp in frame 2's hit slot
vq q 0 pwl(0 0 {thit(2)} 0 {thit(2)+20n} 2)
xsens hv sn q gf_sensor
* the charge pulse's instant, for the check below
vth th 0 {thit(2)}

* step cap 10 ns: the switch edges set the step (design notes 46)
.tran 2n {tend(2)} 0 10n
.save v(outp) v(outn) v(valid) v(sgn) v(s1) v(th)
.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
let th = v(th)[0]
meas tran tv1 when v(valid)=0.8 rise=1
meas tran tv2 when v(valid)=0.8 rise=2
let tr1 = tv1 + 0.5u
let tr2 = tv2 + 0.5u
let vdo = v(outp) - v(outn)
meas tran vd1 find vdo at=$&tr1
meas tran vd2 find vdo at=$&tr2
meas tran tsg2 when v(sgn)=0.8 rise=2
* S1 rises 17 times a frame (reset slot and 16 samples): the 27th is frame 2's first after-sample
meas tran ts1a when v(s1)=0.8 rise=27
let gain_uv_e = (vd2 - vd1)/2000*1e6
let pedestal_mv = vd1*1e3
let hit_in_slot = (th gt tsg2) * (th + 20e-9 lt ts1a)
echo "gain_uv_e = $&gain_uv_e"
echo "pedestal_mv = $&pedestal_mv"
echo "hit_in_slot = $&hit_in_slot"
.endc
.end
