* Channel bench surroundings: supplies, host references, sensor, sequencer, ADC loads.
* A deck defines `vpd pd_a 0 ...` (1 = power-down), `vstart start_a 0 ...` and the charge source.
* reltol 1e-4 from signoff/channel.toml's [spice] options: against 1e-5, gain within 0.02 % and
* pedestal within 80 uV; 3e-4 moved frame gains by up to 0.4 % (design notes 46)
.include spice/gf_channel.spice
.include bench/sensor.spice

vdd vdd 0 {vdd}
* host references through an off-macro buffer's 200 Ohm
vcm vcm_h 0 {vdd/2}
rvcm vcm_h vcm 200
vrst vrst_h 0 1.3
rvrst vrst_h vrst 200
vhv hv 0 19.3

* the channel: every analog block on transistors
xch vdd 0 sn vrst vcm pd rstb clamp arst prst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld outp outn gf_channel
* ADC sampling loads (1 pF each, the specification's)
cadcp outp 0 1p
cadcn outn 0 1p

.include bench/seq.spice
