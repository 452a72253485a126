gayfeather-cms model block: flip-around gain and offset, two output slots as the sequencer runs them
.include spice/gf_channel.spice

.param dv=0.2
.param tick=62.5n
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vpd pd 0 0
xbias vdd 0 pd vbn vbp vcn vcp gf_bias
xout vdd 0 accp accn outp outn ftrk fhld vcm pd cb1 cb2 vbn vbp vcn vcp outp outn i2p i2n cf2 gf_out
cadcp outp 0 1p
cadcn outn 0 1p

* ACCP - ACCN: 0 in the first slot, dv from tick 110 (after the first read) for the second
vaccp accp 0 pwl(0 {vdd/2} {110*tick} {vdd/2} {110*tick+1n} {vdd/2+dv/2})
vaccn accn 0 pwl(0 {vdd/2} {110*tick} {vdd/2} {110*tick+1n} {vdd/2-dv/2})

* output slots at ticks c = 64 and 128: FHLD falls at c - 1, FTRK c..c+7, FHLD from c+9,
* read at c+21 (mid-VALID); CB1 at c, CB2 at c+2; free-running CB otherwise, off c-1..c+29
vftrk ftrk 0 pulse(0 {vdd} {64*tick} 1n 1n {8*tick-1n} {64*tick} 2)
vfhld fhld 0 pwl(0 {vdd} {63*tick} {vdd} {63*tick+1n} 0 {73*tick} 0 {73*tick+1n} {vdd}
+ {127*tick} {vdd} {127*tick+1n} 0 {137*tick} 0 {137*tick+1n} {vdd})
vcb1f cb1f 0 pulse(0 {vdd} 0 1n 1n {tick-1n} {4*tick} 16)
vcb2f cb2f 0 pulse(0 {vdd} {2*tick} 1n 1n {tick-1n} {4*tick} 15)
vcb1s cb1s 0 pulse(0 {vdd} {64*tick} 1n 1n {tick-1n} {64*tick} 2)
vcb2s cb2s 0 pulse(0 {vdd} {66*tick} 1n 1n {tick-1n} {64*tick} 2)
vcb1g cb1g 0 pulse(0 {vdd} {96*tick} 1n 1n {tick-1n} {4*tick} 7)
vcb2g cb2g 0 pulse(0 {vdd} {98*tick} 1n 1n {tick-1n} {4*tick} 7)
bcb1 cb1 0 v = v(cb1f) + v(cb1s) + v(cb1g)
bcb2 cb2 0 v = v(cb2f) + v(cb2s) + v(cb2g)

.tran 1n {150*tick}
.save v(outp) v(outn)
.control
* one thread: ngspice's OpenMP default is two
set num_threads=1
run
let vo = v(outp) - v(outn)
meas tran o1 find vo at=5.3125e-6
meas tran o2 find vo at=9.3125e-6
* dv = 0.2 V
let a_fa = (o2 - o1) / 0.2
let ped_fa_mv = 1000 * o1
echo "a_fa = $&a_fa"
echo "ped_fa_mv = $&ped_fa_mv"
.endc
.end
