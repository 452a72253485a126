gayfeather-cms frame: conversion gain and pedestal from a dark frame and a 2000 e frame
* The whole channel on transistors (bench/fixture.spice) with the sequencer RTL in the loop.
* PD is released at 1 us and START is held high, so frames run back to back from 5 us after the
* release (the sequencer ignores START for 80 clocks). Frame 1 is a dark frame right after wake-up
* (not used here: the wakeup bench judges it), frame 2 is dark (0 e), frame 3 collects 2000 e in
* its hit slot. The output is read at the middle of each VALID window, the ADC's instant.
*   gain_uv_e   = (Vd(frame 3) - Vd(frame 2)) / 2000 e, differential, in uV/e
*   pedestal_mv = Vd(frame 2), the dark frame's differential output, in mV
*   hit_in_slot = 1 when each charge pulse lies inside its frame's hit slot (after SGN rises
*                 and before the first after-sample's S1), else 0
.include bench/fixture.spice
.include bench/timing.spice

vpd pd_a 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vstart start_a 0 {vdd}
* collected charge: 1 V on q = 1000 e; 2000 e as a 20 ns ramp in frame 3's hit slot
vq q 0 pwl(0 0 {thit3} 0 {thit3+20n} 2)
xsens hv sn q gf_sensor

.tran 1n {tend3} 0 5n
.save v(outp) v(outn) v(valid) v(sgn) v(s1) v(q)
.control
run
meas tran tv2 when v(valid)=0.8 rise=2
meas tran tv3 when v(valid)=0.8 rise=3
let tr2 = tv2 + 0.5u
let tr3 = tv3 + 0.5u
meas tran vd2 find v(outp,outn) at=$&tr2
meas tran vd3 find v(outp,outn) at=$&tr3
meas tran tsg3 when v(sgn)=0.8 rise=3
let gain_uv_e = (vd3 - vd2)/2000*1e6
let pedestal_mv = vd2*1e3
let hit_in_slot = (thit3 > tsg3) * (thit3 + 20e-9 < tsg3 + 15*62.5e-9)
echo "gain_uv_e = $&gain_uv_e"
echo "pedestal_mv = $&pedestal_mv"
echo "hit_in_slot = $&hit_in_slot"
.endc
.end
