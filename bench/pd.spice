gayfeather-cms pd: supply current in power-down, from a transient
* The whole channel (bench/fixture.spice) with PD held high from the start and the sequencer
* RTL in the loop (PD forces its safe state: pixel in reset, clamp and ARST on, S1, S2 and the
* refresh clocks off); the 16 MHz clock keeps running. The current is taken from a transient
* (not .op: a failed operating point would hide a latch), averaged over 10 to 20 us after the
* supply is up:
*   ipd_ua     |mean current| from VDD plus |mean current| from each host reference (VCM, VRST),
*              in uA; the sensor's HV is the sensor's own
*   ipd_vdd_ua the VDD part alone
.include bench/fixture.spice

vpd pd_a 0 {vdd}
vstart start_a 0 0
vq q 0 0
xsens hv sn q gf_sensor

.tran 5n 20u
.save i(vdd) i(vcm) i(vrst)
.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
meas tran ivdd avg i(vdd) from=10u to=20u
meas tran ivcm avg i(vcm) from=10u to=20u
meas tran ivrst avg i(vrst) from=10u to=20u
let ipd_vdd_ua = abs(ivdd)*1e6
let ipd_ua = (abs(ivdd) + abs(ivcm) + abs(ivrst))*1e6
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
